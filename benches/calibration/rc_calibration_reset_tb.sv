// ============================================================================
// rc_calibration_reset_tb.sv  Unknown outputs of the calibration logic in reset
// ============================================================================
`timescale 1ns/1ps

module rc_calibration_reset_tb;

    localparam int RESET_CLOCKS = 4;
    localparam int SAMPLES      = RESET_CLOCKS + 3;

    `include "calibration_harness.svh"

    rc_calibration dut (.*);

    rc_replica replica (.*);

    // ------------------------------------------------------------------------
    // Unknown bits
    // ------------------------------------------------------------------------
    logic [10:0] unknown = '0;
    int          samples = 0;

    function automatic string bit_name(input int index);
        case (index)
            10:      return "rc_reset";
            9, 8, 7, 6:
                     return $sformatf("trial[%0d]", index - 6);
            5, 4, 3, 2:
                     return $sformatf("trim[%0d]", index - 2);
            1:       return "cal_busy";
            default: return "cal_done";
        endcase
    endfunction

    task automatic sample(input string label);
        logic [10:0] outputs;
        outputs = {rc_reset, trial, trim, cal_busy, cal_done};
        samples++;
        for (int index = 0; index < 11; index++) begin
            if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) begin
                if (!unknown[index])
                    $display("unknown %s (%b) %s", bit_name(index), outputs[index], label);
                unknown[index] = 1'b1;
            end
        end
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------
    // Every input is unknown or undriven at time 0, and the clock already
    // runs before rst_n is asserted, between two edges.
    initial begin
        int count;

        rst_n     = 1'bx;
        cal_req   = 1'bx;
        cal_apply = 1'bz;
        repeat (2) @(posedge clk);
        #5 rst_n = 1'b0;

        #1 sample("after rst_n fell");
        for (int clock = 0; clock < RESET_CLOCKS; clock++) begin
            @(negedge clk);
            if (clock == RESET_CLOCKS / 2) begin
                cal_req   = 1'b0;
                cal_apply = 1'b0;
            end
            sample("in reset");
        end

        rst_n = 1'b1;
        #1 sample("at release");
        @(negedge clk);
        sample("one clock after release");

        count = 0;
        for (int index = 0; index < 11; index++)
            count += unknown[index];
        if (samples != SAMPLES) begin
            $display("reset test ended after %0d of %0d samples", samples, SAMPLES);
            $fatal(1);
        end
        $display("unknown_outputs = %0d", count);
        $finish;
    end

endmodule
