// ============================================================================
// rc_replica.sv  Behavioural replica RC and comparator for the calibration
// ============================================================================
`timescale 1ns/1ps

module rc_replica #(
    parameter int  CHARGE_CYCLES = 100,
    parameter real CLOCK_PERIOD  = 20.0,
    parameter real FIXED_UNITS   = 16.5,
    parameter real NOMINAL_UNITS = 24.0,
    parameter real RATIO         = 1.0
) (
    input  logic       rc_reset,
    input  logic [3:0] trial,
    output logic       rc_fast
);

    real ratio = RATIO;
    real crossing;

    task set_ratio(input real value);
        ratio = value;
    endtask

    initial rc_fast = 1'bx;

    // Discharge
    always @(rc_reset)
        if (rc_reset !== 1'b0)
            rc_fast = (rc_reset === 1'b1) ? 1'b0 : 1'bx;

    // Charge until the threshold, cut short by the next discharge
    always begin
        @(negedge rc_reset);
        if (rc_reset === 1'b0) begin
            if ($isunknown(trial)) begin
                rc_fast = 1'bx;
            end else begin
                crossing = CHARGE_CYCLES * CLOCK_PERIOD * ratio * (FIXED_UNITS + trial) / NOMINAL_UNITS;
                fork : charge
                    #(crossing) rc_fast = 1'b1;
                    @(rc_reset);
                join_any
                disable charge;
            end
        end
    end

endmodule
