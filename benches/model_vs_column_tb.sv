// Model run of the read_path sequence
`timescale 1ns / 1ps

module model_vs_column_tb;

    parameter int TRIM_CODE = 4;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        en = 1'b1;
    logic        we = 1'b1;
    logic [3:0]  a = 4'd0;
    logic [15:0] d = 16'h0000;
    logic [15:0] q;

    clinch_array_model dut (
        .CLK(clk), .RST_N(rst_n), .EN(en), .WE(we), .A(a), .D(d), .TRIM(TRIM_CODE[2:0]), .Q(q)
    );

    real t_rise;
    real t_access = 0.0;
    real split = 1.0e9;
    int  failures = 0;

    // clock rises at 5 ns and every 10 ns after
    initial begin
        #5;
        forever begin
            clk = 1'b1;
            t_rise = $realtime;
            #5 clk = 1'b0;
            #5;
        end
    end

    // time each Q change of a timed read from its clock rise
    always @(q) begin
        if ($realtime > 30.0 && (q === 16'h0000 || q === 16'hffff)) begin
            if ($realtime - t_rise > t_access)
                t_access = $realtime - t_rise;
        end
    end

    task automatic expect_read(input logic [15:0] want);
        #4.9;
        if (q !== want) begin
            $display("read failed at %0.1f ns: Q = %h, expected %h", $realtime, q, want);
            failures++;
        end
        if (dut.v_split < split)
            split = dut.v_split;
    endtask

    // write W0 = 0000 and W15 = FFFF, read W15, read W0, read W15, as read_path
    initial begin
        #1 rst_n = 1'b0;
        #1 rst_n = 1'b1;
        #8 a = 4'd15;
        d = 16'hffff;
        #10 we = 1'b0;
        #10 a = 4'd0;
        #5 expect_read(16'h0000);
        #0.1 a = 4'd15;
        #5 expect_read(16'hffff);
        $display("model_t_access_ns = %0.6f", t_access);
        $display("model_split_mv = %0.6f", split);
        $display("read_failures = %0d", failures);
        $finish;
    end

endmodule
