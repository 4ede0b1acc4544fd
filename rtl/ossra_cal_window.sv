// ----------------------------------------------------------------------
// ossra_cal_window.sv    counting window and count handshake
// ----------------------------------------------------------------------

`timescale 1ns / 1ps

module ossra_cal_window #(
    parameter int SHORT_WINDOW = 128,
    parameter int LONG_WINDOW  = 512,
    parameter int COUNT_BITS   = 11
) (
    input  logic                  clk_ref,
    input  logic                  reset_n,
    input  logic                  abandon,
    input  logic                  measure,
    input  logic                  long_window,
    input  logic                  counting,
    input  logic [COUNT_BITS-1:0] div_count,
    output logic                  count_enable,
    output logic                  crossing_reset,
    output logic                  measured,
    output logic [COUNT_BITS-1:0] count
);

    localparam int TIMER_BITS = $clog2(2 * LONG_WINDOW + 1);

    // clk_ref cycles of the crossing's reset after a time-out, and of the
    // whole recovery, which leaves clk_div's reset synchroniser time to release
    localparam int RESET_CYCLES   = 4;
    localparam int RECOVER_CYCLES = 8;

    localparam logic [1:0] IDLE    = 2'd0;
    localparam logic [1:0] COUNT   = 2'd1;
    localparam logic [1:0] DRAIN   = 2'd2;
    localparam logic [1:0] RECOVER = 2'd3;

    logic [1:0]            state;
    logic [TIMER_BITS-1:0] timer;
    logic [TIMER_BITS-1:0] length;
    logic                  acknowledged;
    logic                  seen;

    ossra_cal_sync acknowledge_sync (
        .clk     (clk_ref),
        .reset_n (reset_n),
        .d       (counting),
        .q       (acknowledged)
    );

    // The count is taken only once the acknowledge has been seen high and
    // then low again, so it is still when read and belongs to this window.
    // A stopped clk_div never returns the acknowledge, so after two window
    // lengths the count is taken as zero and the clk_div side is reset.
    always_ff @(posedge clk_ref or negedge reset_n)
        if (!reset_n) begin
            state          <= IDLE;
            timer          <= '0;
            length         <= '0;
            seen           <= 1'b0;
            count_enable   <= 1'b0;
            crossing_reset <= 1'b0;
            measured       <= 1'b0;
            count          <= '0;
        end else begin
            measured <= 1'b0;

            if (abandon) begin
                state          <= IDLE;
                count_enable   <= 1'b0;
                crossing_reset <= 1'b0;
            end else begin
                case (state)
                    IDLE:
                        if (measure) begin
                            length       <= long_window ? TIMER_BITS'(LONG_WINDOW) : TIMER_BITS'(SHORT_WINDOW);
                            timer        <= 1;
                            seen         <= 1'b0;
                            count_enable <= 1'b1;
                            state        <= COUNT;
                        end

                    COUNT: begin
                        seen <= seen | acknowledged;
                        if (timer == length) begin
                            count_enable <= 1'b0;
                            timer        <= 1;
                            state        <= DRAIN;
                        end else begin
                            timer <= timer + 1'b1;
                        end
                    end

                    DRAIN: begin
                        seen <= seen | acknowledged;
                        if (seen && !acknowledged) begin
                            count    <= div_count;
                            measured <= 1'b1;
                            state    <= IDLE;
                        end else if (timer == {length[TIMER_BITS-2:0], 1'b0}) begin
                            count          <= '0;
                            crossing_reset <= 1'b1;
                            timer          <= 1;
                            state          <= RECOVER;
                        end else begin
                            timer <= timer + 1'b1;
                        end
                    end

                    default: begin
                        if (timer == TIMER_BITS'(RESET_CYCLES)) crossing_reset <= 1'b0;
                        if (timer == TIMER_BITS'(RECOVER_CYCLES)) begin
                            measured <= 1'b1;
                            state    <= IDLE;
                        end else begin
                            timer <= timer + 1'b1;
                        end
                    end
                endcase
            end
        end

endmodule
