// clinch-array real-number model
`timescale 1ns / 1ps

module clinch_array_model #(
    // Defaults are the figures that benches/model_vs_column.tcl measured at tt (1.2 V, 25 C).
    // Times in ns, voltages in mV, slope in mV/ns.
    parameter real t_clk_acc   = 0.3940,   // CLK rise to ACC, mapped sequencer
    parameter real t_wlen      = 0.4628,   // ACC to WLEN, ctrl
    parameter real t_decode    = 0.2122,   // WLEN to word line, row_decoder
    parameter real t_wlen_sae  = 0.1962,   // WLEN to SAE at code 7, ctrl and delay_line
    parameter real t_tap       = 0.03700,  // one trim step, delay_line
    parameter real s_split     = 2948.2,   // bit-line split slope, extracted column
    parameter real t_on        = 0.02780,  // word line 50% to the split's start, extracted column
    parameter real v_offset    = 15.27,    // sense amplifier offset, nominal, worse side
    parameter real t_sense_ref = 0.4607,   // SAE to the SR latch's switch at v_sense_ref
    parameter real tau_sense   = 0.08290,  // regeneration time constant of the latch
    parameter real v_sense_ref = 50.0,     // input split of the first sense simulation
    parameter real t_out       = 0.08421   // SR latch to Q, output inverter into its load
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
    logic [15:0] q_next;
    logic        read_cut = 1'b0;
    event        read_started;

    // last CLK rise, and the figures of its access from it
    realtime t_rise = 0.0;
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
        t_rise = $realtime;
        read_cut = 1'b0;
        t_acc = t_clk_acc;
        t_wl = t_acc + t_wlen + t_decode;
        t_sae = t_acc + t_wlen + t_wlen_sae + (7 - TRIM) * t_tap;
        #(t_acc);
        if (acc && wr)
            memory[aq] = dq;
        if (acc && rd) begin
            v_split = s_split * ((t_sae - t_wl - t_on) > 0.0 ? (t_sae - t_wl - t_on) : 0.0);
            if (v_split > v_offset) begin
                t_q = t_sae + t_sense(v_split) + t_out;
                q_next = memory[aq];
            end else begin
                t_q = t_sae + t_out;
                q_next = 16'bx;
            end
            -> read_started;
        end
    end

    // Q takes the read at t_q, unless RST_N cut it first
    always @(read_started) begin
        #(t_q - t_acc);
        if (!read_cut)
            q_word = q_next;
    end

    // RST_N in the high phase
    // This block reads ACC, RD, WR and AQ before the sequencer's reset clears them, because the
    // flops update in the nonblocking region of the same time step.
    always @(negedge RST_N) begin
        if (acc && rd && $realtime - t_rise < t_sae) begin
            read_cut = 1'b1;
            q_word = 16'bx;
        end
        if (acc && wr && $realtime - t_rise >= t_acc)
            memory[aq] = 16'bx;
    end

endmodule
