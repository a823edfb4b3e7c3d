// Sequencer and macro model bench
`timescale 1ns / 1ps

module seq_bench #(
    parameter int SEED          = 7,
    parameter int RANDOM_CYCLES = 2000,
    parameter int TRIM          = 0
);

    localparam real PERIOD = 10.0;
    localparam int  WORDS  = 16;
    localparam int  SWEEP_STEPS = 50;

    logic        clk   = 1'b0;
    logic        rst_n = 1'b1;
    logic        en    = 1'b0;
    logic        we    = 1'b0;
    logic [3:0]  a     = 4'd0;
    logic [15:0] d     = 16'd0;
    wire  [15:0] q;

    wire         acc, rd, wr;
    wire  [3:0]  aq;
    wire  [15:0] dq;

    clinch_array_model model (
        .CLK(clk), .RST_N(rst_n), .EN(en), .WE(we), .A(a), .D(d), .TRIM(TRIM[2:0]), .Q(q)
    );

    // A second sequencer on the same pins shows its outputs, which the model keeps inside.
    seq monitor (
        .clk, .rst_n, .en, .we, .a, .d, .acc, .rd, .wr, .aq, .dq
    );

    int failures = 0;
    int reads_checked = 0;
    int cycle = 0;
    int seed = SEED;

    // reference memory and the word that Q must show
    logic [15:0] reference [0:WORDS-1];
    logic        written [0:WORDS-1];
    logic [15:0] q_expected;
    logic        q_known = 1'b0;

    // pins as sampled at the last rise
    logic        sampled_access = 1'b0;
    logic        sampled_we;
    logic [3:0]  sampled_a;
    logic [15:0] sampled_d;
    logic        write_pending = 1'b0;

    // accesses that RST_N cut, by outcome
    int reads_unknown  = 0;
    int reads_kept     = 0;
    int writes_kept    = 0;
    int writes_unknown = 0;

    // times after the rise at which RST_N falls in the sweep
    realtime delays[$];
    realtime boundaries[2];

    realtime rise_time     = 0.0;
    realtime acc_rise_time = -1.0;
    realtime last_change   = 0.0;
    realtime last_reset    = -1.0;
    int      acc_rises     = 0;

    task automatic fail(input string message);
        failures++;
        $display("failure at %0.2f ns, cycle %0d: %s", $realtime, cycle, message);
    endtask

    always #(PERIOD / 2) clk = ~clk;

    // sample the pins at each rise, and the word that a read must show
    always @(posedge clk) begin
        cycle++;
        acc_rises = 0;
        rise_time = $realtime;
        sampled_access = rst_n && en;
        sampled_we = we;
        sampled_a = a;
        sampled_d = d;
        write_pending = rst_n && en && we;
        if (rst_n && en && !we) begin
            q_expected = reference[a];
            q_known = written[a];
        end
    end

    // store a write in the reference at the fall, unless RST_N stopped it
    always @(negedge clk) begin
        if (write_pending) begin
            reference[sampled_a] = sampled_d;
            written[sampled_a] = 1'b1;
        end
        write_pending = 1'b0;
    end

    // RST_N in the high phase
    // A read cut before SAE leaves Q unknown, a write cut after ACC's rise leaves its word
    // unknown, and a write cut before ACC's rise never starts. The boundaries are the model's
    // own t_acc and t_sae of this access.
    always @(negedge rst_n) begin
        realtime elapsed;
        elapsed = $realtime - rise_time;
        if (clk === 1'b1 && sampled_access) begin
            if (!sampled_we && elapsed < model.t_sae) begin
                q_expected = 16'bx;
                q_known = 1'b1;
                reads_unknown++;
            end else if (!sampled_we) begin
                reads_kept++;
            end else if (elapsed < model.t_acc) begin
                write_pending = 1'b0;
                writes_kept++;
            end else begin
                write_pending = 1'b0;
                reference[sampled_a] = 16'bx;
                written[sampled_a] = 1'b1;
                writes_unknown++;
            end
        end
    end

    // check Q at each fall
    always @(negedge clk) begin
        if (sampled_access && !sampled_we) reads_checked++;
        if (q_known && q !== q_expected)
            fail($sformatf("Q %h, expected %h (word %0d)", q, q_expected, sampled_a));
    end

    // protocol of the sequencer's own outputs
    always @(rd, wr, aq, dq) last_change = $realtime;
    always @(negedge rst_n) last_reset = $realtime;

    always @(posedge acc) begin
        acc_rise_time = $realtime;
        acc_rises++;
        if (clk !== 1'b1) fail("ACC rose in the low phase");
        if (!sampled_access) fail("ACC rose in a cycle without EN");
        if (acc_rises > 1) fail("ACC rose twice in one cycle");
    end

    // check the high phase at its middle
    always @(posedge clk) begin
        #(PERIOD / 4);
        if (acc !== (sampled_access && rst_n))
            fail($sformatf("ACC %b in the high phase, expected %b", acc, sampled_access && rst_n));
        if (acc === 1'b1) begin
            if ({rd, wr} !== {!sampled_we, sampled_we})
                fail($sformatf("RD %b WR %b while ACC is high, WE was %b", rd, wr, sampled_we));
            if (aq !== sampled_a) fail($sformatf("AQ %h, A was %h", aq, sampled_a));
            if (sampled_we && dq !== sampled_d) fail($sformatf("DQ %h, D was %h", dq, sampled_d));
        end
        if (!rst_n && {acc, rd, wr, aq, dq} !== '0) fail("outputs not cleared while RST_N is low");
    end

    // check the low phase before the pins move
    always @(negedge clk) begin
        #(PERIOD / 5);
        if (acc !== 1'b0) fail($sformatf("ACC %b in the low phase", acc));
        if (acc_rise_time > $realtime - PERIOD && last_reset < acc_rise_time
                && last_change > acc_rise_time)
            fail("RD, WR, AQ or DQ moved while ACC was high");
    end

    // drive one cycle, moving the pins in the middle of the low phase
    task automatic step(input logic enable, input logic write, input int word, input logic [15:0] data);
        en = enable;
        we = write;
        a  = word[3:0];
        d  = data;
        @(posedge clk);
        @(negedge clk);
        #(PERIOD / 4);
    endtask

    task automatic write_word(input int word, input logic [15:0] data);
        step(1'b1, 1'b1, word, data);
    endtask

    task automatic read_word(input int word);
        step(1'b1, 1'b0, word, $random(seed));
    endtask

    task automatic idle(input int cycles);
        repeat (cycles) step(1'b0, $random(seed), $random(seed), $random(seed));
    endtask

    task automatic read_every_word;
        for (int w = 0; w < WORDS; w++) read_word(w);
    endtask

    // cut one access with RST_N a delay after the rise, release it with the pins in the low phase
    task automatic cut(input logic write, input int word, input logic [15:0] data, input realtime delay);
        en = 1'b1;
        we = write;
        a  = word[3:0];
        d  = data;
        @(posedge clk);
        #(delay) rst_n = 1'b0;
        #0.01;
        if ({acc, rd, wr} !== 3'b000) fail("ACC, RD or WR still high after RST_N fell");
        @(negedge clk);
        #(PERIOD / 4);
        rst_n = 1'b1;
    endtask

    function automatic logic [15:0] pattern(input int word, input logic inverse);
        logic [15:0] value;
        value = {word[3:0], ~word[3:0], 8'hA5} ^ (16'h0001 << word);
        return inverse ? ~value : value;
    endfunction

    initial begin
        for (int w = 0; w < WORDS; w++) written[w] = 1'b0;

        // apply a power-on reset, released in a high phase
        #(PERIOD * 0.3) rst_n = 1'b0;
        #(PERIOD * 1.5) rst_n = 1'b1;
        @(negedge clk);
        #(PERIOD / 4);

        $display("seq_bench: every word written and read, then the inverse");
        for (int pass = 0; pass < 2; pass++) begin
            for (int w = 0; w < WORDS; w++) write_word(w, pattern(w, pass));
            for (int w = 0; w < WORDS; w++) read_word(w);
        end

        $display("seq_bench: read right after a write of the same word");
        for (int w = 0; w < WORDS; w++) begin
            write_word(w, pattern(WORDS - 1 - w, 1'b0));
            read_word(w);
            write_word(w, ~pattern(WORDS - 1 - w, 1'b0));
            read_word(w);
        end

        $display("seq_bench: idle cycles with EN low, Q holds");
        read_word(5);
        idle(6);
        step(1'b0, 1'b1, 5, 16'h0000);
        read_word(5);
        idle(3);

        $display("seq_bench: RST_N asserted in the high phase of a read and over a write");
        write_word(9, 16'h1234);
        write_word(10, 16'hBEEF);
        en = 1'b1;
        we = 1'b0;
        a  = 4'd9;
        @(posedge clk);
        #(PERIOD * 0.23) rst_n = 1'b0;
        #0.01;
        if ({acc, rd, wr} !== 3'b000) fail("ACC, RD or WR still high after RST_N fell");
        @(negedge clk);
        #(PERIOD / 4);
        en = 1'b1;
        we = 1'b1;
        a  = 4'd10;
        d  = 16'h0F0F;
        @(posedge clk);
        @(negedge clk);
        #(PERIOD * 0.27) rst_n = 1'b1;
        read_word(10);
        read_word(9);

        $display("seq_bench: RST_N swept across the high phase of a read and of a write");
        for (int w = 0; w < WORDS; w++) write_word(w, pattern(w, 1'b0));
        read_word(0);
        reads_unknown = 0;
        reads_kept = 0;
        writes_kept = 0;
        writes_unknown = 0;
        boundaries = '{model.t_acc, model.t_sae};
        // The grid is offset by half a point, so that no fall meets the check at a quarter period.
        for (int point = 0; point < SWEEP_STEPS; point++)
            delays.push_back((point + 0.5) * PERIOD / (2 * SWEEP_STEPS));
        foreach (boundaries[i]) begin
            delays.push_back(boundaries[i] - 0.001);
            delays.push_back(boundaries[i] + 0.001);
        end
        foreach (delays[i]) begin
            int word;
            word = i % WORDS;
            cut(1'b0, word, $random(seed), delays[i]);
            read_every_word();
            cut(1'b1, word, pattern(word, 1'b1), delays[i]);
            read_every_word();
            write_word(word, pattern(word, 1'b0));
            read_word(word);
        end
        $display("seq_bench: %0d reads cut: Q unknown after %0d, as read after %0d",
            reads_unknown + reads_kept, reads_unknown, reads_kept);
        $display("seq_bench: %0d writes cut: word kept after %0d, unknown after %0d",
            writes_kept + writes_unknown, writes_kept, writes_unknown);
        if (reads_unknown == 0 || reads_kept == 0 || writes_kept == 0 || writes_unknown == 0)
            fail("the sweep missed one outcome of a reset");

        $display("seq_bench: %0d random cycles, seed %0d", RANDOM_CYCLES, SEED);
        repeat (RANDOM_CYCLES) begin
            int draw;
            draw = $random(seed) & 3;
            step(draw != 0, $random(seed), $random(seed), $random(seed));
        end
        idle(1);

        if (reads_checked < 700) fail($sformatf("only %0d reads checked", reads_checked));
        $display("seq_bench: %0d reads checked over %0d cycles", reads_checked, cycle);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
