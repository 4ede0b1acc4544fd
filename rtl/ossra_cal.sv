// ----------------------------------------------------------------------
// ossra_cal.sv    band-select calibration of the VCO
// ----------------------------------------------------------------------

`timescale 1ns / 1ps

module ossra_cal #(
    parameter int SHORT_WINDOW = 128,   // clk_ref periods a successive-approximation window
    parameter int LONG_WINDOW  = 512,   // clk_ref periods a nearer-code window
    parameter int HOLD_COARSE  = 128,   // least clk_ref periods from hold rising to the first short window
    parameter int HOLD_WAIT    = 416,   // least clk_ref periods from hold rising to the first long window, wait_sel 0
    parameter int BAND_WAIT    = 16     // clk_ref periods from a band change to the next window
) (
    input  logic       clk_ref,
    input  logic       clk_div,
    input  logic       rst_n,
    input  logic       start,
    input  logic       manual,
    input  logic [2:0] band_in,
    input  logic [1:0] wait_sel,
    output logic [2:0] band,
    output logic       hold,
    output logic       busy,
    output logic       done,
    output logic       out_of_range,
    output logic       count_error
);

    // the count saturates at four long windows
    localparam int COUNT_BITS = $clog2(LONG_WINDOW) + 2;

    logic                  reset_ref_n;
    logic                  reset_div_n;
    logic                  count_enable;
    logic                  counting;
    logic [1:0]            activity;
    logic [COUNT_BITS-1:0] div_count;
    logic [COUNT_BITS-1:0] count;
    logic                  measure;
    logic                  measured;
    logic                  failed;
    logic                  long_window;
    logic [2:0]            code;
    logic                  search_hold;
    logic                  search_busy;

    // ---------------------------------------------------------------- resets

    ossra_cal_reset_sync reset_ref_sync (
        .clk        (clk_ref),
        .reset_in_n (rst_n),
        .reset_n    (reset_ref_n)
    );

    ossra_cal_reset_sync reset_div_sync (
        .clk        (clk_div),
        .reset_in_n (rst_n),
        .reset_n    (reset_div_n)
    );

    // ---------------------------------------------------------------- counting

    ossra_cal_fdiv #(
        .COUNT_BITS (COUNT_BITS)
    ) fdiv (
        .clk_div      (clk_div),
        .reset_n      (reset_div_n),
        .count_enable (count_enable),
        .counting     (counting),
        .activity     (activity),
        .count        (div_count)
    );

    ossra_cal_window #(
        .SHORT_WINDOW (SHORT_WINDOW),
        .LONG_WINDOW  (LONG_WINDOW),
        .COUNT_BITS   (COUNT_BITS)
    ) window (
        .clk_ref        (clk_ref),
        .reset_n        (reset_ref_n),
        .abandon        (manual),
        .measure        (measure),
        .long_window    (long_window),
        .counting       (counting),
        .activity       (activity),
        .div_count      (div_count),
        .count_enable   (count_enable),
        .measured       (measured),
        .failed         (failed),
        .count          (count)
    );

    // ---------------------------------------------------------------- search

    ossra_cal_search #(
        .SHORT_WINDOW (SHORT_WINDOW),
        .LONG_WINDOW  (LONG_WINDOW),
        .HOLD_COARSE  (HOLD_COARSE),
        .HOLD_WAIT    (HOLD_WAIT),
        .BAND_WAIT    (BAND_WAIT),
        .COUNT_BITS   (COUNT_BITS)
    ) search (
        .clk_ref      (clk_ref),
        .reset_n      (reset_ref_n),
        .start        (start),
        .manual       (manual),
        .wait_sel     (wait_sel),
        .measured     (measured),
        .failed       (failed),
        .count        (count),
        .measure      (measure),
        .long_window  (long_window),
        .code         (code),
        .hold         (search_hold),
        .busy         (search_busy),
        .done         (done),
        .out_of_range (out_of_range),
        .count_error  (count_error)
    );

    // ---------------------------------------------------------------- outputs

    // manual takes the band and releases hold at once, ahead of the next clk_ref edge
    assign band = manual ? band_in : code;
    assign hold = search_hold & ~manual;
    assign busy = search_busy & ~manual;

endmodule
