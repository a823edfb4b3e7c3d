// Sequencer and tester for the macro checker
`timescale 1ns / 1ps

module macro_checker_top #(
    parameter int ALGORITHM = 0
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [15:0] q,
    output logic        acc,
    output logic        rd,
    output logic        wr,
    output logic [3:0]  aq,
    output logic [15:0] dq,
    output logic [10:0] bits_correct,
    output logic [10:0] bits_read,
    output logic        done
);

    logic        en;
    logic        we;
    logic [3:0]  a;
    logic [15:0] d;

    macro_tester #(.ALGORITHM(ALGORITHM)) tester (
        .clk, .q, .en, .we, .a, .d, .bits_correct, .bits_read, .done
    );

    seq sequencer (
        .clk, .rst_n, .en, .we, .a, .d, .acc, .rd, .wr, .aq, .dq
    );

endmodule
