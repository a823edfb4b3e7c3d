// Access sequencer
`timescale 1ns / 1ps

module seq (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        en,
    input  logic        we,
    input  logic [3:0]  a,
    input  logic [15:0] d,
    output logic        acc,
    output logic        rd,
    output logic        wr,
    output logic [3:0]  aq,
    output logic [15:0] dq
);

    logic toggle_rise;
    logic copy_fall;

    // sample the pins on the rising edge
    // RD and WR are flops of their own, so they settle one XOR ahead of ACC.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            toggle_rise <= 1'b0;
            rd          <= 1'b0;
            wr          <= 1'b0;
            aq          <= 4'd0;
            dq          <= 16'd0;
        end else begin
            rd <= en & ~we;
            wr <= en & we;
            if (en) begin
                toggle_rise <= ~toggle_rise;
                aq          <= a;
                dq          <= d;
            end
        end
    end

    // copy the toggle on the falling edge
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            copy_fall <= 1'b0;
        else
            copy_fall <= toggle_rise;
    end

    // access phase: high from an enabled rise to the next fall
    assign acc = toggle_rise ^ copy_fall;

endmodule
