// ----------------------------------------------------------------------
// ossra_cal_search.sv    band search and nearer-code choice
// ----------------------------------------------------------------------

`timescale 1ns / 1ps

module ossra_cal_search #(
    parameter int SHORT_WINDOW = 128,
    parameter int LONG_WINDOW  = 512,
    parameter int HOLD_COARSE  = 128,
    parameter int HOLD_WAIT    = 416,
    parameter int BAND_WAIT    = 16,
    parameter int COUNT_BITS   = 11
) (
    input  logic                  clk_ref,
    input  logic                  reset_n,
    input  logic                  start,
    input  logic                  manual,
    input  logic [1:0]            wait_sel,
    input  logic                  measured,
    input  logic                  failed,
    input  logic [COUNT_BITS-1:0] count,
    output logic                  measure,
    output logic                  long_window,
    output logic [2:0]            code,
    output logic                  hold,
    output logic                  busy,
    output logic                  done,
    output logic                  out_of_range,
    output logic                  count_error
);

    // ---------------------------------------------------------------- waits

    // The long windows start no earlier than HOLD_WAIT, times 1, 2, 4 or 8,
    // after hold rose. The short windows start once the search would just
    // end by then, and never before HOLD_COARSE, so that a longer wait gives
    // them a better settled vctrl at no cost in time. SEARCH_SPAN is the
    // search's length with a few cycles a window for the handshake.
    localparam int SEARCH_SPAN  = 3 * (SHORT_WINDOW + 8) + 2 * BAND_WAIT;
    localparam int LONGEST_HOLD = 8 * HOLD_WAIT;

    localparam int HOLD_1 = HOLD_WAIT;
    localparam int HOLD_2 = 2 * HOLD_WAIT;
    localparam int HOLD_4 = 4 * HOLD_WAIT;
    localparam int HOLD_8 = 8 * HOLD_WAIT;

    localparam int COARSE_1 = HOLD_1 - SEARCH_SPAN > HOLD_COARSE ? HOLD_1 - SEARCH_SPAN : HOLD_COARSE;
    localparam int COARSE_2 = HOLD_2 - SEARCH_SPAN > HOLD_COARSE ? HOLD_2 - SEARCH_SPAN : HOLD_COARSE;
    localparam int COARSE_4 = HOLD_4 - SEARCH_SPAN > HOLD_COARSE ? HOLD_4 - SEARCH_SPAN : HOLD_COARSE;
    localparam int COARSE_8 = HOLD_8 - SEARCH_SPAN > HOLD_COARSE ? HOLD_8 - SEARCH_SPAN : HOLD_COARSE;

    localparam int LONGEST_WAIT = COARSE_8 > BAND_WAIT ? COARSE_8 : BAND_WAIT;
    localparam int WAIT_BITS    = $clog2(LONGEST_WAIT + 1);
    localparam int HELD_BITS    = $clog2(LONGEST_HOLD + 1);

    localparam logic [WAIT_BITS-1:0]  BAND_LOAD   = BAND_WAIT > 0 ? WAIT_BITS'(BAND_WAIT - 1) : '0;
    localparam logic [COUNT_BITS-1:0] SHORT_COUNT = COUNT_BITS'(SHORT_WINDOW);
    localparam logic [COUNT_BITS-1:0] LONG_COUNT  = COUNT_BITS'(LONG_WINDOW);

    // A long count at c may read one under M and still lie above the channel.
    // One at c + 1 may read up to one short count's worth over M, because a
    // short window put it below, plus one for the handshake.
    localparam logic [COUNT_BITS-1:0] LOW_BOUND  = COUNT_BITS'(LONG_WINDOW - 1);
    localparam logic [COUNT_BITS-1:0] HIGH_BOUND = COUNT_BITS'(LONG_WINDOW + LONG_WINDOW / SHORT_WINDOW + 1);

    localparam logic [1:0] IDLE    = 2'd0;
    localparam logic [1:0] SETTLE  = 2'd1;
    localparam logic [1:0] MEASURE = 2'd2;

    localparam logic [1:0] SEARCH      = 2'd0;
    localparam logic [1:0] NEAR_FIRST  = 2'd1;
    localparam logic [1:0] NEAR_SECOND = 2'd2;

    logic [1:0]            state;
    logic [1:0]            phase;
    logic [WAIT_BITS-1:0]  wait_left;
    logic [HELD_BITS-1:0]  held;
    logic                  start_last;
    logic [2:0]            bit_under_test;
    logic [2:0]            found;
    logic [2:0]            calibrated;
    logic [COUNT_BITS-1:0] first_count;

    // ---------------------------------------------------------------- decisions

    logic [WAIT_BITS-1:0]  coarse_load;
    logic [HELD_BITS-1:0]  hold_periods;
    logic                  held_long;
    logic                  ready;
    logic                  start_edge;
    logic                  above;
    logic [2:0]            kept;
    logic                  second_at_found;
    logic [COUNT_BITS-1:0] count_low;
    logic [COUNT_BITS-1:0] count_high;
    logic [COUNT_BITS-1:0] distance_low;
    logic [COUNT_BITS-1:0] distance_high;
    logic                  high_nearer;
    logic [2:0]            chosen;
    logic                  beyond;
    logic                  bracketed;
    logic                  top_beyond;
    logic                  top_bracketed;
    logic                  ending;
    logic                  trusted;
    logic [2:0]            end_code;
    logic                  end_beyond;

    always_comb
        case (wait_sel)
            2'd0:    begin coarse_load = WAIT_BITS'(COARSE_1 - 1); hold_periods = HELD_BITS'(HOLD_1); end
            2'd1:    begin coarse_load = WAIT_BITS'(COARSE_2 - 1); hold_periods = HELD_BITS'(HOLD_2); end
            2'd2:    begin coarse_load = WAIT_BITS'(COARSE_4 - 1); hold_periods = HELD_BITS'(HOLD_4); end
            default: begin coarse_load = WAIT_BITS'(COARSE_8 - 1); hold_periods = HELD_BITS'(HOLD_8); end
        endcase

    // held counts the clk_ref edges since the one that raised hold
    assign held_long = held >= hold_periods - 1'b1;
    assign ready     = wait_left == '0 && (phase == SEARCH || held_long);

    assign start_edge = start & ~start_last;

    // successive approximation
    assign above = count > SHORT_COUNT;
    assign kept  = above ? code : found;

    // Nearer code between c (found) and c + 1, by their long counts. A tie
    // keeps c. An end code is out of range when its own long count still puts
    // the channel beyond it (code 0 at or below M, code 7 above M). When the
    // search ends at code 7, its one long window decides alone. Counts that
    // do not bracket the channel mean a misled search, except where the
    // channel lies beyond an end code.
    assign second_at_found = code == found;
    assign count_low       = second_at_found ? count : first_count;
    assign count_high      = second_at_found ? first_count : count;
    assign distance_low    = count_low > LONG_COUNT ? count_low - LONG_COUNT : LONG_COUNT - count_low;
    assign distance_high   = count_high > LONG_COUNT ? count_high - LONG_COUNT : LONG_COUNT - count_high;
    assign high_nearer     = distance_high < distance_low;
    assign chosen          = high_nearer ? found + 3'd1 : found;
    assign beyond          = high_nearer ? (chosen == 3'd7 && count_high > LONG_COUNT)
                                         : (chosen == 3'd0 && count_low <= LONG_COUNT);
    assign bracketed       = count_low >= LOW_BOUND && count_high <= HIGH_BOUND;
    assign top_beyond      = count > LONG_COUNT;
    assign top_bracketed   = count >= LOW_BOUND;

    // The calibration ends on a failed window, on the second long window, or
    // on the first when the search ended at code 7.
    assign ending     = measured && (failed || phase == NEAR_SECOND || (phase == NEAR_FIRST && found == 3'd7));
    assign trusted    = !failed && (phase == NEAR_FIRST ? top_bracketed || top_beyond : bracketed || beyond);
    assign end_code   = phase == NEAR_FIRST ? 3'd7 : chosen;
    assign end_beyond = phase == NEAR_FIRST ? top_beyond : beyond;

    assign measure     = state == SETTLE && ready;
    assign long_window = phase != SEARCH;

    // ---------------------------------------------------------------- sequence

    always_ff @(posedge clk_ref or negedge reset_n)
        if (!reset_n) begin
            state          <= IDLE;
            phase          <= SEARCH;
            wait_left      <= '0;
            held           <= '0;
            start_last     <= 1'b0;
            bit_under_test <= 3'b100;
            found          <= 3'd0;
            calibrated     <= 3'd4;
            first_count    <= '0;
            code           <= 3'd4;
            hold           <= 1'b0;
            busy           <= 1'b0;
            done           <= 1'b0;
            out_of_range   <= 1'b0;
            count_error    <= 1'b0;
        end else begin
            start_last <= start;
            if (hold && held != HELD_BITS'(LONGEST_HOLD)) held <= held + 1'b1;

            if (manual) begin
                state <= IDLE;
                code  <= calibrated;
                hold  <= 1'b0;
                busy  <= 1'b0;
            end else begin
                case (state)
                    IDLE:
                        if (start_edge) begin
                            phase          <= SEARCH;
                            bit_under_test <= 3'b100;
                            found          <= 3'd0;
                            code           <= 3'b100;
                            wait_left      <= coarse_load;
                            held           <= '0;
                            hold           <= 1'b1;
                            busy           <= 1'b1;
                            done           <= 1'b0;
                            out_of_range   <= 1'b0;
                            count_error    <= 1'b0;
                            state          <= SETTLE;
                        end

                    SETTLE:
                        if (ready)                 state <= MEASURE;
                        else if (wait_left != '0)  wait_left <= wait_left - 1'b1;

                    MEASURE:
                        if (ending) begin
                            if (trusted) begin
                                calibrated   <= end_code;
                                code         <= end_code;
                                out_of_range <= end_beyond;
                            end else begin
                                // no count to trust: back to the last calibrated code
                                code        <= calibrated;
                                count_error <= 1'b1;
                            end
                            hold  <= 1'b0;
                            busy  <= 1'b0;
                            done  <= 1'b1;
                            state <= IDLE;
                        end else if (measured) begin
                            case (phase)
                                SEARCH: begin
                                    found <= kept;
                                    if (bit_under_test[0]) begin
                                        // the band is already at c or c + 1, so no band wait
                                        phase     <= NEAR_FIRST;
                                        wait_left <= '0;
                                    end else begin
                                        bit_under_test <= bit_under_test >> 1;
                                        code           <= kept | (bit_under_test >> 1);
                                        wait_left      <= BAND_LOAD;
                                    end
                                    state <= SETTLE;
                                end

                                default: begin
                                    first_count <= count;
                                    code        <= second_at_found ? found + 3'd1 : found;
                                    phase       <= NEAR_SECOND;
                                    wait_left   <= BAND_LOAD;
                                    state       <= SETTLE;
                                end
                            endcase
                        end

                    default:
                        state <= IDLE;
                endcase
            end
        end

endmodule
