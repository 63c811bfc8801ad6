// ============================================================================
// pick_code_tb.sv  Code picked by the calibration at one RC ratio
// ============================================================================
`timescale 1ns/1ps

module pick_code_tb;

    localparam int WAIT_LIMIT = 2000;

    `include "calibration_harness.svh"

    rc_calibration dut (.*);

    rc_replica replica (.*);

    // search_clocks counts rising edges after rst_n rises, up to and
    // including the one that sets cal_done.
    initial begin
        real ratio;
        int  clocks;

        if (!$value$plusargs("rc_ratio=%f", ratio))
            $fatal(1, "pick_code: +rc_ratio=R missing");
        if (!(ratio > 0.0 && ratio < 100.0))
            $fatal(1, "pick_code: rc_ratio %f out of range", ratio);
        replica.set_ratio(ratio);

        rst_n     = 1'b0;
        cal_req   = 1'b0;
        cal_apply = 1'b0;
        repeat (3) @(negedge clk);
        rst_n = 1'b1;

        clocks = 0;
        do begin
            @(posedge clk);
            clocks++;
            #1;
        end while (cal_done !== 1'b1 && clocks < WAIT_LIMIT);
        if (cal_done !== 1'b1)
            $fatal(1, "pick_code: no result within %0d clocks", WAIT_LIMIT);

        @(negedge clk) cal_apply = 1'b1;
        @(negedge clk) cal_apply = 1'b0;
        if ($isunknown(trim))
            $fatal(1, "pick_code: trim unknown after apply");

        $display("rc_ratio %0.4f", ratio);
        $display("code = %0d", trim);
        $display("search_clocks = %0d", clocks);
        $finish;
    end

endmodule
