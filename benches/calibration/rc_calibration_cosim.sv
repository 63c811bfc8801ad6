// ============================================================================
// rc_calibration_cosim.sv  rc_calibration with vector ports for d_cosim
// ============================================================================
`timescale 1ns/1ps

// One input and one output vector keep the bit order of the d_cosim
// instance fixed, most significant bit first, whatever order the simulator
// lists ports in.
module rc_calibration_cosim (
    input  logic [4:0]  drive,
    output logic [10:0] sense
);

    logic       clk;
    logic       rst_n;
    logic       cal_req;
    logic       cal_apply;
    logic       rc_fast;
    logic       rc_reset;
    logic [3:0] trial;
    logic [3:0] trim;
    logic       cal_busy;
    logic       cal_done;

    assign {clk, rst_n, cal_req, cal_apply, rc_fast} = drive;
    assign sense = {rc_reset, trial, cal_busy, cal_done, trim};

    rc_calibration calibration (
        .clk      (clk),
        .rst_n    (rst_n),
        .cal_req  (cal_req),
        .cal_apply(cal_apply),
        .rc_fast  (rc_fast),
        .rc_reset (rc_reset),
        .trial    (trial),
        .trim     (trim),
        .cal_busy (cal_busy),
        .cal_done (cal_done)
    );

endmodule
