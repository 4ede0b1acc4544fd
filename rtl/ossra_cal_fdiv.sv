// ----------------------------------------------------------------------
// ossra_cal_fdiv.sv    divider edge counter in the clk_div domain
// ----------------------------------------------------------------------

`timescale 1ns / 1ps

module ossra_cal_fdiv #(
    parameter int COUNT_BITS = 11
) (
    input  logic                  clk_div,
    input  logic                  reset_n,
    input  logic                  count_enable,
    output logic                  counting,
    output logic [1:0]            activity,
    output logic [COUNT_BITS-1:0] count
);

    logic enable;
    logic enable_last;

    ossra_cal_sync enable_sync (
        .clk     (clk_div),
        .reset_n (reset_n),
        .d       (count_enable),
        .q       (enable)
    );

    // The count saturates rather than wraps, so a fast clk_div still reads high.
    always_ff @(posedge clk_div or negedge reset_n)
        if (!reset_n) begin
            enable_last <= 1'b0;
            count       <= '0;
        end else begin
            enable_last <= enable;
            if (enable && !enable_last)   count <= 1;
            else if (enable && ~&count)   count <= count + 1'b1;
        end

    // acknowledge, back through a synchroniser in the clk_ref domain
    assign counting = enable;

    // A two-bit Gray count of clk_div edges, watched from the clk_ref domain.
    // One toggling bit would alias: with clk_div near clk_ref and a
    // fractional-N divider's jitter, reference periods with two edges and
    // with none can alternate, and the bit then reads still for several periods.
    always_ff @(posedge clk_div or negedge reset_n)
        if (!reset_n) activity <= 2'b00;
        else          activity <= {activity[0], ~activity[1]};

endmodule
