// ----------------------------------------------------------------------
// ossra_cal_search.sv    band search and nearer-code choice
// ----------------------------------------------------------------------

`timescale 1ns / 1ps

module ossra_cal_search #(
    parameter int SHORT_WINDOW = 128,
    parameter int LONG_WINDOW  = 512,
    parameter int HOLD_WAIT    = 416,
    parameter int BAND_WAIT    = 16,
    parameter int COUNT_BITS   = 11
) (
    input  logic                  clk_ref,
    input  logic                  reset_n,
    input  logic                  start,
    input  logic                  manual,
    input  logic                  measured,
    input  logic [COUNT_BITS-1:0] count,
    output logic                  measure,
    output logic                  long_window,
    output logic [2:0]            code,
    output logic                  hold,
    output logic                  busy,
    output logic                  done,
    output logic                  out_of_range
);

    localparam int LONGEST_WAIT = HOLD_WAIT > BAND_WAIT ? HOLD_WAIT : BAND_WAIT;
    localparam int WAIT_BITS    = $clog2(LONGEST_WAIT + 1);

    localparam logic [WAIT_BITS-1:0]  HOLD_LOAD   = HOLD_WAIT > 0 ? WAIT_BITS'(HOLD_WAIT - 1) : '0;
    localparam logic [WAIT_BITS-1:0]  BAND_LOAD   = BAND_WAIT > 0 ? WAIT_BITS'(BAND_WAIT - 1) : '0;
    localparam logic [COUNT_BITS-1:0] SHORT_COUNT = COUNT_BITS'(SHORT_WINDOW);
    localparam logic [COUNT_BITS-1:0] LONG_COUNT  = COUNT_BITS'(LONG_WINDOW);

    localparam logic [1:0] IDLE    = 2'd0;
    localparam logic [1:0] SETTLE  = 2'd1;
    localparam logic [1:0] MEASURE = 2'd2;

    localparam logic [1:0] SEARCH      = 2'd0;
    localparam logic [1:0] NEAR_FIRST  = 2'd1;
    localparam logic [1:0] NEAR_SECOND = 2'd2;

    logic [1:0]            state;
    logic [1:0]            phase;
    logic [WAIT_BITS-1:0]  wait_left;
    logic                  start_last;
    logic [2:0]            bit_under_test;
    logic [2:0]            found;
    logic [2:0]            calibrated;
    logic [COUNT_BITS-1:0] first_count;

    // ---------------------------------------------------------------- decisions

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

    assign start_edge = start & ~start_last;

    // successive approximation
    assign above = count > SHORT_COUNT;
    assign kept  = above ? code : found;

    // Nearer code between c (found) and c + 1, by their long counts. A tie
    // keeps c. An end code is out of range when its own long count still puts
    // the channel beyond it (code 0 at or below M, code 7 above M). When the
    // search ends at code 7, its one long window decides alone.
    assign second_at_found = code == found;
    assign count_low       = second_at_found ? count : first_count;
    assign count_high      = second_at_found ? first_count : count;
    assign distance_low    = count_low > LONG_COUNT ? count_low - LONG_COUNT : LONG_COUNT - count_low;
    assign distance_high   = count_high > LONG_COUNT ? count_high - LONG_COUNT : LONG_COUNT - count_high;
    assign high_nearer     = distance_high < distance_low;
    assign chosen          = high_nearer ? found + 3'd1 : found;
    assign beyond          = high_nearer ? (chosen == 3'd7 && count_high > LONG_COUNT)
                                         : (chosen == 3'd0 && count_low <= LONG_COUNT);

    assign measure     = state == SETTLE && wait_left == '0;
    assign long_window = phase != SEARCH;

    // ---------------------------------------------------------------- sequence

    always_ff @(posedge clk_ref or negedge reset_n)
        if (!reset_n) begin
            state          <= IDLE;
            phase          <= SEARCH;
            wait_left      <= '0;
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
        end else begin
            start_last <= start;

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
                            wait_left      <= HOLD_LOAD;
                            hold           <= 1'b1;
                            busy           <= 1'b1;
                            done           <= 1'b0;
                            out_of_range   <= 1'b0;
                            state          <= SETTLE;
                        end

                    SETTLE:
                        if (wait_left == '0) state <= MEASURE;
                        else                 wait_left <= wait_left - 1'b1;

                    MEASURE:
                        if (measured) begin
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

                                NEAR_FIRST: begin
                                    first_count <= count;
                                    if (found == 3'd7) begin
                                        calibrated   <= 3'd7;
                                        out_of_range <= count > LONG_COUNT;
                                        hold         <= 1'b0;
                                        busy         <= 1'b0;
                                        done         <= 1'b1;
                                        state        <= IDLE;
                                    end else begin
                                        code      <= second_at_found ? found + 3'd1 : found;
                                        phase     <= NEAR_SECOND;
                                        wait_left <= BAND_LOAD;
                                        state     <= SETTLE;
                                    end
                                end

                                default: begin
                                    calibrated   <= chosen;
                                    code         <= chosen;
                                    out_of_range <= beyond;
                                    hold         <= 1'b0;
                                    busy         <= 1'b0;
                                    done         <= 1'b1;
                                    state        <= IDLE;
                                end
                            endcase
                        end

                    default:
                        state <= IDLE;
                endcase
            end
        end

endmodule
