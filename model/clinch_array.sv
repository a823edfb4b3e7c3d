// clinch-array real-number model
`timescale 1ns / 1ps

module clinch_array_model #(
    // Defaults are the figures that benches/model_vs_column.tcl measured at tt (1.2 V, 25 C).
    // Times in ns, voltages in mV, slope in mV/ns.
    parameter real t_clk_acc   = 0.3721,   // CLK rise to ACC, mapped sequencer
    parameter real t_wlen      = 0.4103,   // ACC to WLEN, ctrl
    parameter real t_decode    = 0.1258,   // WLEN to word line, row_decoder
    parameter real t_line0     = 0.4704,   // ACC to SAE at code 7, ctrl and delay_line
    parameter real t_tap       = 0.03780,  // one trim step, delay_line
    parameter real s_split     = 3255.9,   // bit-line split slope, extracted column
    parameter real t_on        = 0.02693,  // word line 50% to the split's start, extracted column
    parameter real v_offset    = 13.01,    // sense amplifier offset, nominal, worse side
    parameter real t_sense_ref = 0.4818,   // SAE to the SR latch's switch at v_sense_ref
    parameter real tau_sense   = 0.07888,  // regeneration time constant of the latch
    parameter real v_sense_ref = 50.0,     // input split of the first sense simulation
    parameter real t_out       = 0.08388   // SR latch to Q, output inverter into its load
) (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        EN,
    input  logic        WE,
    input  logic [3:0]  A,
    input  logic [15:0] D,
    input  logic [2:0]  TRIM,
    output logic [15:0] Q
);

    logic        acc;
    logic        rd;
    logic        wr;
    logic [3:0]  aq;
    logic [15:0] dq;

    logic [15:0] memory [0:15];
    logic [15:0] q_word = 16'bx;

    // figures of the last read, from CLK rise
    real t_acc;
    real t_wl;
    real t_sae;
    real v_split = 0.0;
    real t_q = 0.0;

    seq sequencer (
        .clk(CLK), .rst_n(RST_N), .en(EN), .we(WE), .a(A), .d(D),
        .acc(acc), .rd(rd), .wr(wr), .aq(aq), .dq(dq)
    );

    assign Q = q_word;

    // regenerative latch: the decision time grows with the log of the missing gain
    function automatic real t_sense(input real v);
        return t_sense_ref + tau_sense * $ln(v_sense_ref / v);
    endfunction

    // one access a clock rise, timed from that rise
    always @(posedge CLK) begin
        t_acc = t_clk_acc;
        #(t_acc);
        if (acc && wr)
            memory[aq] = dq;
        if (acc && rd) begin
            t_wl = t_acc + t_wlen + t_decode;
            t_sae = t_acc + t_line0 + (7 - TRIM) * t_tap;
            v_split = s_split * ((t_sae - t_wl - t_on) > 0.0 ? (t_sae - t_wl - t_on) : 0.0);
            if (v_split > v_offset) begin
                t_q = t_sae + t_sense(v_split) + t_out;
                q_word <= #(t_q - t_acc) memory[aq];
            end else begin
                t_q = t_sae + t_out;
                q_word <= #(t_q - t_acc) 16'bx;
            end
        end
    end

endmodule
