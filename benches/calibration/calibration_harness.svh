// ============================================================================
// calibration_harness.svh  Signals and clock around rc_calibration
// ============================================================================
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

initial clk = 1'b0;
always #10 clk = ~clk;
