// ============================================================================
// rc_calibration.sv  Start-up RC calibration search of the trim code
// ============================================================================
module rc_calibration #(
    parameter int DISCHARGE_CYCLES = 25,
    parameter int CHARGE_CYCLES    = 100,
    parameter logic [3:0] RESET_TRIM = 4'd7
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cal_req,
    input  logic       cal_apply,
    input  logic       rc_fast,
    output logic       rc_reset,
    output logic [3:0] trial,
    output logic [3:0] trim,
    output logic       cal_busy,
    output logic       cal_done
);

    // rc_fast comes from the replica's comparator, asynchronous to clk. The
    // release lasts CHARGE_CYCLES plus the two synchronizer stages, DECIDE
    // included, so the bit is decided on the comparator as it stood
    // CHARGE_CYCLES after release.
    localparam int SYNC_STAGES = 2;
    localparam int COUNT_WIDTH = $clog2(CHARGE_CYCLES + SYNC_STAGES + 1);

    typedef enum logic [1:0] {
        IDLE,
        DISCHARGE,
        CHARGE,
        DECIDE
    } state_t;

    state_t                 state;
    logic [COUNT_WIDTH-1:0] count;
    logic [1:0]             bit_index;
    logic [3:0]             result;
    logic [SYNC_STAGES-1:0] fast_sync;
    logic                   request_seen;
    logic                   powered_up;
    logic                   start;

    // Comparator synchronizer
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            fast_sync <= '0;
        else
            fast_sync <= {fast_sync[SYNC_STAGES-2:0], rc_fast};
    end

    // Request edge, and the search at power-up
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            request_seen <= 1'b0;
        else
            request_seen <= cal_req;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            powered_up <= 1'b0;
        else
            powered_up <= 1'b1;
    end

    assign start = (cal_req && !request_seen) || !powered_up;

    // Binary search, most significant bit first
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state     <= IDLE;
            count     <= '0;
            bit_index <= 2'd3;
            trial     <= 4'd0;
            result    <= 4'd0;
            rc_reset  <= 1'b1;
            cal_busy  <= 1'b0;
            cal_done  <= 1'b0;
        end else if (start) begin
            state     <= DISCHARGE;
            count     <= '0;
            bit_index <= 2'd3;
            trial     <= 4'b1000;
            rc_reset  <= 1'b1;
            cal_busy  <= 1'b1;
            cal_done  <= 1'b0;
        end else begin
            case (state)
                DISCHARGE: begin
                    if (count == COUNT_WIDTH'(DISCHARGE_CYCLES - 1)) begin
                        state    <= CHARGE;
                        count    <= '0;
                        rc_reset <= 1'b0;
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                CHARGE: begin
                    if (count == COUNT_WIDTH'(CHARGE_CYCLES + SYNC_STAGES - 2))
                        state <= DECIDE;
                    else
                        count <= count + 1'b1;
                end

                // A replica that crossed within the charge count has too
                // small an RC, so its trial bit is kept.
                DECIDE: begin
                    rc_reset <= 1'b1;
                    count    <= '0;
                    if (!fast_sync[SYNC_STAGES-1])
                        trial[bit_index] <= 1'b0;
                    if (bit_index == 2'd0) begin
                        state    <= IDLE;
                        result   <= fast_sync[SYNC_STAGES-1] ? trial : (trial & 4'b1110);
                        cal_busy <= 1'b0;
                        cal_done <= 1'b1;
                    end else begin
                        state                  <= DISCHARGE;
                        bit_index              <= bit_index - 1'b1;
                        trial[bit_index - 1'b1] <= 1'b1;
                    end
                end

                default: begin
                    rc_reset <= 1'b1;
                end
            endcase
        end
    end

    // Filter code, loaded only on apply
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            trim <= RESET_TRIM;
        else if (cal_apply && cal_done && !cal_busy && !start)
            trim <= result;
    end

endmodule
