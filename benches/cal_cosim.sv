// ----------------------------------------------------------------------
// cal_cosim.sv    ossra_cal inside ngspice through d_cosim
// ----------------------------------------------------------------------

`timescale 1ps / 1fs

module cal_cosim #(
    parameter real CHANNEL_HZ = 2.44e9,
    parameter int  DIVIDE     = 4
) (
    input  logic       vco,
    output logic [2:0] band,
    output logic       hold,
    output logic       busy,
    output logic       done,
    output logic       out_of_range
);

    logic clk_ref = 1'b0;
    logic clk_div;
    logic count_error;
    logic rst_n;
    logic start   = 1'b0;

    ossra_cal dut (
        .clk_ref      (clk_ref),
        .clk_div      (clk_div),
        .rst_n        (rst_n),
        .start        (start),
        .manual       (1'b0),
        .band_in      (3'd0),
        .wait_sel     (2'd0),
        .band         (band),
        .hold         (hold),
        .busy         (busy),
        .done         (done),
        .out_of_range (out_of_range),
        .count_error  (count_error)
    );

    // ---------------------------------------------------------------- divider
    // The divider counts the buffer's rising edges from the adc bridge on outp.
    logic [$clog2(DIVIDE)-1:0] prescale = '0;

    always_ff @(posedge vco)
        prescale <= prescale == DIVIDE - 1 ? '0 : prescale + 1'b1;

    assign clk_div = prescale >= DIVIDE / 2;

    // ---------------------------------------------------------------- reference clock
    // clk_ref runs at the channel over DIVIDE, so a count equals its window at the channel.
    localparam real HALF_PERIOD = 0.5e12 * DIVIDE / CHANNEL_HZ;

    always #(HALF_PERIOD) clk_ref = ~clk_ref;

    // ---------------------------------------------------------------- sequence
    // rst_n falls from unknown, so that the flops' asynchronous resets see an edge
    initial #1 rst_n = 1'b0;

    initial begin
        $display("cosim channel_hz %.1f clk_ref_hz %.3f", CHANNEL_HZ, CHANNEL_HZ / DIVIDE);
        repeat (4) @(posedge clk_ref);
        rst_n = 1'b1;
        repeat (4) @(posedge clk_ref);
        @(negedge clk_ref);
        start = 1'b1;
        $display("cosim start_ns %.4f", $realtime / 1.0e3);
        @(negedge clk_ref);
        start = 1'b0;
    end

    // ---------------------------------------------------------------- record
    // Band and hold changes, each window's count and the end are printed with their time in ns.
    always @(band)
        $display("cosim band_ns %.4f band %0d", $realtime / 1.0e3, band);

    always @(hold)
        $display("cosim hold_ns %.4f hold %0d", $realtime / 1.0e3, hold);

    // measured is registered on the rising edge, so it is read on the falling one
    always @(negedge clk_ref)
        if (dut.measured)
            $display("cosim count_ns %.4f band %0d long %0d count %0d",
                     $realtime / 1.0e3, band, dut.long_window, dut.count);

    always @(posedge done)
        $display("cosim done_ns %.4f band %0d out_of_range %0d count_error %0d",
                 $realtime / 1.0e3, band, out_of_range, count_error);

endmodule
