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

endmodule
