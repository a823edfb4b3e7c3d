// Pattern tester for the whole macro
`timescale 1ns / 1ps

module macro_tester #(
    parameter int ALGORITHM = 0    // 0: checkerboard in march order, 1: March C-, 2: two words
) (
    input  logic        clk,
    input  logic [15:0] q,
    output logic        en,
    output logic        we,
    output logic [3:0]  a,
    output logic [15:0] d,
    output logic [10:0] bits_correct,
    output logic [10:0] bits_read,
    output logic        done
);

    localparam int WORDS = 16;

    logic        op_read [0:255];
    logic [3:0]  op_addr [0:255];
    logic [15:0] op_data [0:255];
    int  op_count;
    int  step;
    logic        pending_read;
    logic [15:0] pending_data;
    logic [3:0]  pending_addr;

    function automatic logic [15:0] checker_word(input int word, input logic inverse);
        logic [15:0] pattern;
        pattern = word[0] ? 16'h5555 : 16'hAAAA;
        return inverse ? ~pattern : pattern;
    endfunction

    function automatic int count_matches(input logic [15:0] got, input logic [15:0] want);
        int n;
        n = 0;
        for (int i = 0; i < 16; i++)
            if (got[i] === want[i]) n++;
        return n;
    endfunction

    task automatic push(input logic read, input int addr, input logic [15:0] data);
        op_read[op_count] = read;
        op_addr[op_count] = addr[3:0];
        op_data[op_count] = data;
        op_count++;
    endtask

    // build the operation list
    // March C- elements use solid data 0000 and FFFF.
    initial begin
        op_count = 0;
        if (ALGORITHM == 0) begin
            for (int w = 0; w < WORDS; w++) push(0, w, checker_word(w, 0));
            for (int w = 0; w < WORDS; w++) begin
                push(1, w, checker_word(w, 0));
                push(0, w, checker_word(w, 1));
            end
            for (int w = 0; w < WORDS; w++) push(1, w, checker_word(w, 1));
        end else if (ALGORITHM == 2) begin
            push(0, 0, checker_word(0, 0));
            push(0, WORDS - 1, checker_word(WORDS - 1, 0));
            push(1, 0, checker_word(0, 0));
            push(1, WORDS - 1, checker_word(WORDS - 1, 0));
        end else begin
            for (int w = 0; w < WORDS; w++) push(0, w, 16'h0000);
            for (int w = 0; w < WORDS; w++) begin push(1, w, 16'h0000); push(0, w, 16'hFFFF); end
            for (int w = 0; w < WORDS; w++) begin push(1, w, 16'hFFFF); push(0, w, 16'h0000); end
            for (int w = WORDS - 1; w >= 0; w--) begin push(1, w, 16'h0000); push(0, w, 16'hFFFF); end
            for (int w = WORDS - 1; w >= 0; w--) begin push(1, w, 16'hFFFF); push(0, w, 16'h0000); end
            for (int w = 0; w < WORDS; w++) push(1, w, 16'h0000);
        end
        step         = 0;
        en           = 1'b0;
        we           = 1'b0;
        a            = 4'd0;
        d            = 16'd0;
        bits_correct = 11'd0;
        bits_read    = 11'd0;
        done         = 1'b0;
        pending_read = 1'b0;
        pending_data = 16'd0;
        pending_addr = 4'd0;
    end

    // check the last read and set up the next operation at the falling edge
    // Q is judged half a cycle after the rise that started the read.
    always @(negedge clk) begin
        if (pending_read) begin
            // print every read of the checkerboard, and each failing read of March C-
            if (q !== pending_data)
                $display("read word %0d: Q = %04h, expected %04h, MISMATCH", pending_addr, q,
                         pending_data);
            else if (ALGORITHM != 1)
                $display("read word %0d: Q = %04h", pending_addr, q);
            bits_correct <= bits_correct + 11'(count_matches(q, pending_data));
            bits_read    <= bits_read + 11'd16;
        end
        pending_read <= 1'b0;
        if (step < op_count) begin
            en <= 1'b1;
            we <= ~op_read[step];
            a  <= op_addr[step];
            d  <= op_read[step] ? 16'd0 : op_data[step];
            step <= step + 1;
        end else begin
            en   <= 1'b0;
            we   <= 1'b0;
            done <= 1'b1;
        end
    end

    // note which rise starts a read
    always @(posedge clk) begin
        pending_read <= en & ~we;
        if (step > 0) begin
            pending_data <= op_data[step - 1];
            pending_addr <= op_addr[step - 1];
        end
    end

endmodule
