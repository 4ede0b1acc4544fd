// ----------------------------------------------------------------------
// ossra_cal_sync.sv    two-flop synchroniser of one bit
// ----------------------------------------------------------------------

`timescale 1ns / 1ps

module ossra_cal_sync (
    input  logic clk,
    input  logic reset_n,
    input  logic d,
    output logic q
);

    logic [1:0] stages;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) stages <= 2'b00;
        else          stages <= {stages[0], d};

    assign q = stages[1];

endmodule
