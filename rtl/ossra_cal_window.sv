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
    input  logic [1:0]            activity,
    input  logic [COUNT_BITS-1:0] div_count,
    output logic                  count_enable,
    output logic                  measured,
    output logic                  failed,
    output logic [COUNT_BITS-1:0] count
);

    localparam int TIMER_BITS = $clog2(2 * LONG_WINDOW + 1);

    // A running clk_div, at most 1.18 clk_ref periods long, leaves at most one
    // clk_ref period without an edge, so the synchronised activity count stays
    // still for at most two edges with the synchroniser's uncertainty. Three
    // edges in a row without a change mean clk_div is missing.
    localparam int          QUIET_LIMIT = 3;
    localparam logic [1:0]  QUIET_FULL  = 2'(QUIET_LIMIT);

    localparam logic [1:0] IDLE  = 2'd0;
    localparam logic [1:0] COUNT = 2'd1;
    localparam logic [1:0] DRAIN = 2'd2;

    logic [1:0]            state;
    logic [TIMER_BITS-1:0] timer;
    logic [TIMER_BITS-1:0] length;
    logic                  acknowledged;
    logic                  seen;
    logic [1:0]            activity_seen;
    logic [1:0]            activity_last;
    logic [1:0]            quiet;
    logic                  missing;

    ossra_cal_sync acknowledge_sync (
        .clk     (clk_ref),
        .reset_n (reset_n),
        .d       (counting),
        .q       (acknowledged)
    );

    // each bit of a Gray count, so at most one bit is in flight at a time
    ossra_cal_sync activity_sync_0 (
        .clk     (clk_ref),
        .reset_n (reset_n),
        .d       (activity[0]),
        .q       (activity_seen[0])
    );

    ossra_cal_sync activity_sync_1 (
        .clk     (clk_ref),
        .reset_n (reset_n),
        .d       (activity[1]),
        .q       (activity_seen[1])
    );

    // ---------------------------------------------------------------- activity check

    always_ff @(posedge clk_ref or negedge reset_n)
        if (!reset_n) begin
            activity_last <= 2'b00;
            quiet         <= QUIET_FULL;
        end else begin
            activity_last <= activity_seen;
            if (activity_seen != activity_last) quiet <= '0;
            else if (quiet != QUIET_FULL)       quiet <= quiet + 1'b1;
        end

    assign missing = quiet == QUIET_FULL;

    // ---------------------------------------------------------------- window

    // The count is taken only once the acknowledge has been seen high and
    // then low again, so it is still when read and belongs to this window.
    // A window fails when clk_div goes missing while it counts, or when the
    // acknowledge has not come back two window lengths after the count ended.
    // The clk_div side needs no reset after a failure: a window is only left
    // unflagged when clk_div has run for a few edges before it, and those
    // edges have already flushed the enable's synchroniser.
    always_ff @(posedge clk_ref or negedge reset_n)
        if (!reset_n) begin
            state          <= IDLE;
            timer          <= '0;
            length         <= '0;
            seen           <= 1'b0;
            count_enable   <= 1'b0;
            measured       <= 1'b0;
            failed         <= 1'b0;
            count          <= '0;
        end else begin
            measured <= 1'b0;

            if (abandon) begin
                state        <= IDLE;
                count_enable <= 1'b0;
            end else begin
                case (state)
                    IDLE:
                        if (measure) begin
                            length       <= long_window ? TIMER_BITS'(LONG_WINDOW) : TIMER_BITS'(SHORT_WINDOW);
                            timer        <= 1;
                            seen         <= 1'b0;
                            failed       <= 1'b0;
                            count_enable <= 1'b1;
                            state        <= COUNT;
                        end

                    COUNT: begin
                        seen <= seen | acknowledged;
                        if (missing) begin
                            count_enable <= 1'b0;
                            count        <= '0;
                            failed       <= 1'b1;
                            measured     <= 1'b1;
                            state        <= IDLE;
                        end else if (timer == length) begin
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
                            count    <= '0;
                            failed   <= 1'b1;
                            measured <= 1'b1;
                            state    <= IDLE;
                        end else begin
                            timer <= timer + 1'b1;
                        end
                    end

                    default:
                        state <= IDLE;
                endcase
            end
        end

endmodule
