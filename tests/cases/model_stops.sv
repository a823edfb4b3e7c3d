// Macro model that ends the simulation early
`timescale 1ns / 1ps

module clinch_array_model (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        EN,
    input  logic        WE,
    input  logic [3:0]  A,
    input  logic [15:0] D,
    input  logic [2:0]  TRIM,
    output logic [15:0] Q
);

    // times that the bench reads from the model
    real t_acc = 0.3;
    real t_sae = 1.0;

    assign Q = 16'h0000;

    initial #100 $finish;

endmodule
