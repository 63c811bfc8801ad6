// ============================================================================
// rc_calibration_tb.sv  Self-checking bench of the RC calibration search
// ============================================================================
`timescale 1ns/1ps

module rc_calibration_tb;

    localparam int  DISCHARGE_CYCLES = 25;
    localparam int  CHARGE_CYCLES    = 100;
    localparam int  SYNC_STAGES      = 2;
    localparam int  BIT_CLOCKS       = DISCHARGE_CYCLES + CHARGE_CYCLES + SYNC_STAGES;
    localparam int  SEARCH_CLOCKS    = 4 * BIT_CLOCKS;
    localparam int  WAIT_LIMIT       = SEARCH_CLOCKS + 50;
    localparam real NOMINAL_UNITS    = 24.0;
    localparam real FILTER_UNITS     = 17.0;
    localparam real BOUNDARY_BAND    = 0.02;
    localparam int  RATIO_COUNT      = 57;
    localparam int  PRINT_LIMIT      = 40;

    `include "calibration_harness.svh"

    rc_calibration #(
        .DISCHARGE_CYCLES(DISCHARGE_CYCLES),
        .CHARGE_CYCLES   (CHARGE_CYCLES)
    ) dut (.*);

    rc_replica #(.CHARGE_CYCLES(CHARGE_CYCLES)) replica (.*);

    // ------------------------------------------------------------------------
    // Failure count
    // ------------------------------------------------------------------------
    int failures = 0;
    int printed  = 0;

    task automatic fail(input string message);
        failures++;
        if (printed < PRINT_LIMIT)
            $display("FAIL %0d ns %s", $time, message);
        else if (printed == PRINT_LIMIT)
            $display("FAIL further lines not printed");
        printed++;
    endtask

    // ------------------------------------------------------------------------
    // Expected code
    // ------------------------------------------------------------------------
    function automatic real ideal_code(input real ratio);
        return NOMINAL_UNITS / ratio - FILTER_UNITS;
    endfunction

    function automatic int nearest_code(input real ratio);
        real x;
        x = ideal_code(ratio);
        if (x <= 0.0)
            return 0;
        if (x >= 15.0)
            return 15;
        return $rtoi(x + 0.5);
    endfunction

    // A neighbour passes only inside the band around the half-way point.
    function automatic bit code_ok(input real ratio, input logic [3:0] code);
        int  nearest;
        real halfway;
        nearest = nearest_code(ratio);
        if ($isunknown(code))
            return 1'b0;
        if (code == nearest)
            return 1'b1;
        if (code != nearest + 1 && code != nearest - 1)
            return 1'b0;
        halfway = (real'(code) + real'(nearest)) / 2.0;
        return (ideal_code(ratio) - halfway <= BOUNDARY_BAND) && (halfway - ideal_code(ratio) <= BOUNDARY_BAND);
    endfunction

    // ------------------------------------------------------------------------
    // Per-clock monitor
    // ------------------------------------------------------------------------
    // Sampled at the rising edge, so inputs are those the logic takes at this
    // edge and outputs are those it set at the edge before.
    bit         history     = 1'b0;
    bit         started     = 1'b0;
    bit         searching   = 1'b0;
    logic       last_request;
    logic       last_apply;
    logic       last_busy;
    logic       last_done;
    logic       last_rc_reset;
    logic [3:0] last_trial;
    logic [3:0] last_trim;
    logic [3:0] held_result;
    int         since_start = 0;
    int         busy_clocks = 0;
    int         apply_count = 0;
    int         done_count  = 0;

    always @(negedge rst_n) history = 1'b0;

    always @(posedge clk) begin
        if (rst_n !== 1'b1) begin
            history   = 1'b0;
            searching = 1'b0;
        end else begin
            if (history) begin
                // Icarus 13 reads $isunknown of a concatenation as 1, so the
                // bits are folded by a reduction instead.
                if ((^{rc_reset, trial, trim, cal_busy, cal_done}) === 1'bx)
                    fail($sformatf("outputs: unknown bit out of reset (rc_reset %b trial %b trim %b cal_busy %b cal_done %b)", rc_reset, trial, trim, cal_busy, cal_done));

                // Search start and length
                if (started) begin
                    since_start = 0;
                    searching   = 1'b1;
                    if (cal_busy !== 1'b1 || cal_done !== 1'b0 || rc_reset !== 1'b1 || trial !== 4'b1000)
                        fail("restart: outputs after a start are not busy, not done, discharging, trial 8");
                end else begin
                    since_start++;
                end

                if (cal_done === 1'b1 && last_done !== 1'b1) begin
                    done_count++;
                    held_result = trial;
                    searching   = 1'b0;
                    if (since_start != SEARCH_CLOCKS)
                        fail($sformatf("restart: cal_done rose %0d clocks after the last start, not %0d",
                                       since_start, SEARCH_CLOCKS));
                end
                if (searching && since_start > SEARCH_CLOCKS) begin
                    fail("restart: search longer than its length");
                    searching = 1'b0;
                end
                if (cal_done === 1'b1 && cal_busy === 1'b1)
                    fail("outputs: cal_done and cal_busy both high");
                if (last_busy === 1'b1 && cal_busy === 1'b0 && cal_done !== 1'b1)
                    fail("restart: cal_busy fell with no result");

                // Filter code
                if (last_busy === 1'b1 || cal_busy === 1'b1) begin
                    busy_clocks++;
                    if (trim !== last_trim)
                        fail($sformatf("busy hold: trim moved from %0d to %0d while cal_busy high", last_trim, trim));
                end
                if (last_apply === 1'b1 && last_done === 1'b1 && last_busy === 1'b0 && !started) begin
                    apply_count++;
                    if (trim !== held_result)
                        fail($sformatf("apply: trim %0d after apply, trial %0d at cal_done", trim, held_result));
                end else if (trim !== last_trim) begin
                    fail($sformatf("apply: trim moved from %0d to %0d with no valid apply", last_trim, trim));
                end

                if (last_rc_reset === 1'b0 && rc_reset === 1'b0 && trial !== last_trial)
                    fail("outputs: trial moved while the replica charged");
            end

            // The first edge out of reset starts the power-up search.
            started       = !history || (cal_req === 1'b1 && last_request !== 1'b1);
            last_request  = cal_req;
            last_apply    = cal_apply;
            last_busy     = cal_busy;
            last_done     = cal_done;
            last_rc_reset = rc_reset;
            last_trial    = trial;
            last_trim     = trim;
            history       = 1'b1;
        end
    end

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------
    task automatic request();
        @(negedge clk) cal_req = 1'b1;
        @(negedge clk) cal_req = 1'b0;
    endtask

    task automatic apply();
        @(negedge clk) cal_apply = 1'b1;
        @(negedge clk) cal_apply = 1'b0;
    endtask

    task automatic wait_result(input string label, output bit ended);
        ended = 1'b0;
        for (int clocks = 0; clocks < WAIT_LIMIT && !ended; clocks++) begin
            @(negedge clk);
            ended = (cal_done === 1'b1 && cal_busy === 1'b0);
        end
        if (!ended)
            fail($sformatf("%s: no result within %0d clocks", label, WAIT_LIMIT));
    endtask

    // cal_done must stay low while a restarted search runs.
    task automatic run_busy(input int clocks, input string label);
        bit reported = 1'b0;
        for (int count = 0; count < clocks; count++) begin
            @(negedge clk);
            if (cal_done !== 1'b0 && !reported) begin
                fail($sformatf("%s: cal_done high during a restarted search", label));
                reported = 1'b1;
            end
        end
    endtask

    task automatic expect_trim(input logic [3:0] expected, input string label);
        if (trim !== expected)
            fail($sformatf("%s: trim %0d, expected %0d", label, trim, expected));
    endtask

    task automatic expect_reset_values(input string label);
        if (trim !== 4'd7 || trial !== 4'd0 || rc_reset !== 1'b1 || cal_busy !== 1'b0 || cal_done !== 1'b0)
            fail($sformatf("%s: trim %b trial %b rc_reset %b cal_busy %b cal_done %b, not the reset values",
                           label, trim, trial, rc_reset, cal_busy, cal_done));
    endtask

    int code_checks = 0;

    task automatic check_code(input real ratio, input string label);
        bit ended;
        replica.set_ratio(ratio);
        request();
        wait_result(label, ended);
        if (ended) begin
            apply();
            code_checks++;
            if (!code_ok(ratio, trim))
                fail($sformatf("%s: ratio %0.5f gives code %0d, nearest %0d (ideal %0.3f)",
                               label, ratio, trim, nearest_code(ratio), ideal_code(ratio)));
        end
    endtask

    // ------------------------------------------------------------------------
    // Ratio list
    // ------------------------------------------------------------------------
    // Even steps of 0.03, then pairs 0.04 code either side of every half-way
    // point, two points 0.01 code from one, and the slow_cold product 1.196.
    real ratios [RATIO_COUNT];

    initial ratios = '{
        0.75000, 0.76094, 0.76287, 0.78000, 0.78585, 0.78792, 0.81000, 0.81246,
        0.81466, 0.84000, 0.84093, 0.84329, 0.87000, 0.87146, 0.87400, 0.90000,
        0.90430, 0.90703, 0.93000, 0.93970, 0.94266, 0.96000, 0.97800, 0.97919,
        0.98119, 0.99000, 1.00000, 1.01954, 1.02000, 1.02302, 1.05000, 1.06477,
        1.06857, 1.08000, 1.11000, 1.11421, 1.11836, 1.14000, 1.16845, 1.17000,
        1.17130, 1.17302, 1.19600, 1.20000, 1.22825, 1.23000, 1.23330, 1.26000,
        1.29000, 1.29450, 1.30011, 1.32000, 1.35000, 1.36830, 1.37457, 1.38000,
        1.41000
    };

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------
    initial begin : sequence_run
        bit ended;
        int clocks;

        rst_n     = 1'b0;
        cal_req   = 1'b0;
        cal_apply = 1'b0;
        replica.set_ratio(0.90);

        // Apply with no result, in reset and in the power-up search
        repeat (3) @(negedge clk);
        cal_apply = 1'b1;
        @(negedge clk);
        cal_apply = 1'b0;
        expect_reset_values("no result (apply in reset)");
        rst_n     = 1'b1;
        cal_apply = 1'b1;
        repeat (3) @(negedge clk);
        cal_apply = 1'b0;
        expect_trim(4'd7, "no result (apply at release)");
        repeat (200) @(negedge clk);
        apply();
        expect_trim(4'd7, "no result (apply in the power-up search)");
        wait_result("power-up", ended);
        if (ended) begin
            apply();
            expect_trim(4'(nearest_code(0.90)), "power-up");
        end

        // Code over the ratio list
        for (int index = 0; index < RATIO_COUNT; index++)
            check_code(ratios[index], "sweep");
        if (code_checks < RATIO_COUNT)
            fail($sformatf("sweep: %0d of %0d codes checked", code_checks, RATIO_COUNT));

        // Requests closer together than one search
        // The result of the 1.30 search is never applied, so a stale load
        // shows as code 1 in place of the code of 0.80.
        check_code(0.80, "restart (first)");
        replica.set_ratio(1.30);
        request();
        wait_result("restart (unapplied)", ended);
        request();
        request();
        run_busy(60, "restart");
        apply();
        expect_trim(4'(nearest_code(0.80)), "no result (apply in a restarted search)");
        request();
        run_busy(BIT_CLOCKS, "restart");
        request();
        run_busy(300, "restart");
        replica.set_ratio(1.10);
        request();
        wait_result("restart", ended);
        if (ended) begin
            apply();
            expect_trim(4'(nearest_code(1.10)), "restart (last request)");
        end

        // A request at the edge that would end the search
        replica.set_ratio(1.30);
        request();
        run_busy(SEARCH_CLOCKS - 2, "restart at the end");
        replica.set_ratio(0.93);
        request();
        if (cal_done !== 1'b0 || cal_busy !== 1'b1)
            fail("restart at the end: the last edge of the search ended it");
        wait_result("restart at the end", ended);
        if (ended) begin
            apply();
            expect_trim(4'(nearest_code(0.93)), "restart at the end");
        end

        // A request held high starts one search
        replica.set_ratio(1.00);
        @(negedge clk) cal_req = 1'b1;
        wait_result("held request", ended);
        clocks = 0;
        while (ended && clocks < 200) begin
            @(negedge clk);
            clocks++;
            if (cal_done !== 1'b1) begin
                fail("held request: a level restarted the search");
                ended = 1'b0;
            end
        end
        cal_req = 1'b0;
        apply();
        expect_trim(4'(nearest_code(1.00)), "held request");

        // Reset in the middle of a search
        check_code(0.84, "reset (before)");
        replica.set_ratio(1.30);
        request();
        repeat (300) @(negedge clk);
        #3 rst_n = 1'b0;
        #1 expect_reset_values("reset (asserted)");
        if (rc_fast !== 1'b0)
            fail("reset: replica not discharged");
        cal_req   = 1'b1;
        cal_apply = 1'b1;
        repeat (3) begin
            @(negedge clk);
            expect_reset_values("reset (held)");
            cal_req   = ~cal_req;
        end
        cal_req   = 1'b0;
        cal_apply = 1'b0;
        replica.set_ratio(0.78);
        @(negedge clk) rst_n = 1'b1;
        wait_result("reset (fresh search)", ended);
        if (ended) begin
            apply();
            expect_trim(4'(nearest_code(0.78)), "reset (fresh search)");
        end

        // Checks that never ran
        if (busy_clocks == 0)
            fail("busy hold: never checked");
        if (apply_count == 0)
            fail("apply: no valid apply seen");
        if (done_count == 0)
            fail("restart: no search ended");

        $display("%0d codes checked, %0d searches ended, %0d applies, %0d busy clocks checked",
                 code_checks, done_count, apply_count, busy_clocks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
