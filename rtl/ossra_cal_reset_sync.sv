// ----------------------------------------------------------------------
// ossra_cal_reset_sync.sv    reset asserted at once, released on clk
// ----------------------------------------------------------------------

`timescale 1ns / 1ps

module ossra_cal_reset_sync (
    input  logic clk,
    input  logic reset_in_n,
    output logic reset_n
);

    logic [1:0] stages;

    always_ff @(posedge clk or negedge reset_in_n)
        if (!reset_in_n) stages <= 2'b00;
        else             stages <= {stages[0], 1'b1};

    assign reset_n = stages[1];

endmodule
