// Sequencer reset test
`timescale 1ns / 1ps

module seq_reset #(
    parameter int SEED = 11
);

    localparam real PERIOD = 10.0;

    // RST_N starts low and never falls, so only the running clock can clear the flops.
    logic        clk   = 1'b0;
    logic        rst_n = 1'b0;
    logic        en    = 1'b0;
    logic        we    = 1'b0;
    logic [3:0]  a     = 4'd0;
    logic [15:0] d     = 16'd0;

    wire         acc, rd, wr;
    wire  [3:0]  aq;
    wire  [15:0] dq;

    seq dut (.clk, .rst_n, .en, .we, .a, .d, .acc, .rd, .wr, .aq, .dq);

    int seed = SEED;
    logic [22:0] unknown = '0;

    always #(PERIOD / 2) clk = ~clk;

    // toggle the inputs in every phase, reset or not
    always @(clk) begin
        #(PERIOD / 4);
        en = $random(seed);
        we = $random(seed);
        a  = $random(seed);
        d  = $random(seed);
    end

    // mark every output bit seen as X or Z
    task automatic strobe;
        logic [22:0] outputs;
        outputs = {acc, rd, wr, aq, dq};
        for (int i = 0; i < 23; i++)
            if (outputs[i] === 1'bx || outputs[i] === 1'bz) unknown[i] = 1'b1;
    endtask

    initial begin
        // hold reset for five cycles, release it in a low phase
        #(PERIOD * 5.3);
        rst_n = 1'b1;
        $display("seq_reset: RST_N released at %0.1f ns", $realtime);

        // look at every output just after release and twice a phase for eight cycles
        strobe();
        repeat (32) begin
            #(PERIOD / 4);
            strobe();
        end
        $display("seq_reset: unknown bits {acc, rd, wr, aq, dq} %b", unknown);
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
