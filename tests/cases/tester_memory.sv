// Ideal memory around the sequencer and the pattern tester
`timescale 1ns / 1ps

module tester_memory #(
    parameter int ALGORITHM = 0,
    parameter int ALIAS_A2  = 0     // 1: the decoder sees A[2] on both of its high inputs
);

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic [15:0] q = 16'hx;
    logic [15:0] memory [0:15];
    wire         acc, rd, wr, done;
    wire  [3:0]  aq;
    wire  [15:0] dq;
    wire  [10:0] bits_correct, bits_read;

    macro_checker_top #(.ALGORITHM(ALGORITHM)) top (
        .clk, .rst_n, .q, .acc, .rd, .wr, .aq, .dq, .bits_correct, .bits_read, .done
    );

    always #5 clk = ~clk;

    initial begin
        #1 rst_n = 1'b0;
        #1 rst_n = 1'b1;
    end

    // one word line per address, as the decoder would open it
    function automatic logic [3:0] row_of(input logic [3:0] address);
        return ALIAS_A2 ? {address[2], address[2:0]} : address;
    endfunction

    always @(posedge acc) begin
        #1;
        if (wr) memory[row_of(aq)] = dq;
        if (rd) q = memory[row_of(aq)];
    end

    initial begin
        wait (done);
        #1;
        $display("bits_correct = %0d", bits_correct);
        $display("bits_read = %0d", bits_read);
        $finish;
    end

endmodule
