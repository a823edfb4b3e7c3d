* macro core with the sequencer and tester in d_cosim
* A deck defines .param trim_use and the d_cosim model "logic".

* levels of the macro core; the column is the drawn one, which signoff replaces by its
* extraction (the design review's M2 timed it at 14.0 min at ss on one core)
.include $ROOT/spice/clinch_core.sp
.include $ROOT/spice/array.sp

* supply and pins
VDD vdd 0 {vdd}
VCLK clk_src 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
VRST rst_src 0 pwl(0 {vdd} 0.5n {vdd} 0.55n 0 2n 0 2.05n {vdd})
VT0 trim0_src 0 {vdd * (trim_use - 2 * floor(trim_use / 2))}
VT1 trim1_src 0 {vdd * (floor(trim_use / 2) - 2 * floor(trim_use / 4))}
VT2 trim2_src 0 {vdd * floor(trim_use / 4)}
XBCLK clk clk_src vdd 0 sg13g2_buf_2
XBRST rst_n rst_src vdd 0 sg13g2_buf_2
XBT0 trim0 trim0_src vdd 0 sg13g2_buf_2
XBT1 trim1 trim1_src vdd 0 sg13g2_buf_2
XBT2 trim2 trim2_src vdd 0 sg13g2_buf_2

* sequencer and tester
.model to_logic adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=10p fall_delay=10p)
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
AIN [clk rst_n q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0]
+ [d_clk d_rst_n d_q15 d_q14 d_q13 d_q12 d_q11 d_q10 d_q9 d_q8 d_q7 d_q6 d_q5 d_q4 d_q3 d_q2 d_q1 d_q0] to_logic
ALOGIC [d_clk d_rst_n d_q15 d_q14 d_q13 d_q12 d_q11 d_q10 d_q9 d_q8 d_q7 d_q6 d_q5 d_q4 d_q3 d_q2 d_q1 d_q0]
+ [d_acc d_rd d_wr d_aq3 d_aq2 d_aq1 d_aq0
+ d_dq15 d_dq14 d_dq13 d_dq12 d_dq11 d_dq10 d_dq9 d_dq8 d_dq7 d_dq6 d_dq5 d_dq4 d_dq3 d_dq2 d_dq1 d_dq0
+ d_bc10 d_bc9 d_bc8 d_bc7 d_bc6 d_bc5 d_bc4 d_bc3 d_bc2 d_bc1 d_bc0
+ d_br10 d_br9 d_br8 d_br7 d_br6 d_br5 d_br4 d_br3 d_br2 d_br1 d_br0 d_done] logic
AOUT [d_acc d_rd d_wr d_aq3 d_aq2 d_aq1 d_aq0
+ d_dq15 d_dq14 d_dq13 d_dq12 d_dq11 d_dq10 d_dq9 d_dq8 d_dq7 d_dq6 d_dq5 d_dq4 d_dq3 d_dq2 d_dq1 d_dq0]
+ [acc_src rd_src wr_src aq3_src aq2_src aq1_src aq0_src
+ dq15_src dq14_src dq13_src dq12_src dq11_src dq10_src dq9_src dq8_src dq7_src dq6_src dq5_src dq4_src dq3_src dq2_src dq1_src dq0_src] to_analog
ACOUNT [d_bc10 d_bc9 d_bc8 d_bc7 d_bc6 d_bc5 d_bc4 d_bc3 d_bc2 d_bc1 d_bc0
+ d_br10 d_br9 d_br8 d_br7 d_br6 d_br5 d_br4 d_br3 d_br2 d_br1 d_br0 d_done]
+ [bc10 bc9 bc8 bc7 bc6 bc5 bc4 bc3 bc2 bc1 bc0 br10 br9 br8 br7 br6 br5 br4 br3 br2 br1 br0 done] to_analog
RCOUNT0 bc0 0 1meg
RDONE done 0 1meg

* sequencer outputs buffered onto the core
XBACC acc acc_src vdd 0 sg13g2_buf_2
XBRD rd rd_src vdd 0 sg13g2_buf_2
XBWR wr wr_src vdd 0 sg13g2_buf_2
XBA0 aq0 aq0_src vdd 0 sg13g2_buf_2
XBA1 aq1 aq1_src vdd 0 sg13g2_buf_2
XBA2 aq2 aq2_src vdd 0 sg13g2_buf_2
XBA3 aq3 aq3_src vdd 0 sg13g2_buf_2
XBD0 dq0 dq0_src vdd 0 sg13g2_buf_2
XBD1 dq1 dq1_src vdd 0 sg13g2_buf_2
XBD2 dq2 dq2_src vdd 0 sg13g2_buf_2
XBD3 dq3 dq3_src vdd 0 sg13g2_buf_2
XBD4 dq4 dq4_src vdd 0 sg13g2_buf_2
XBD5 dq5 dq5_src vdd 0 sg13g2_buf_2
XBD6 dq6 dq6_src vdd 0 sg13g2_buf_2
XBD7 dq7 dq7_src vdd 0 sg13g2_buf_2
XBD8 dq8 dq8_src vdd 0 sg13g2_buf_2
XBD9 dq9 dq9_src vdd 0 sg13g2_buf_2
XBD10 dq10 dq10_src vdd 0 sg13g2_buf_2
XBD11 dq11 dq11_src vdd 0 sg13g2_buf_2
XBD12 dq12 dq12_src vdd 0 sg13g2_buf_2
XBD13 dq13 dq13_src vdd 0 sg13g2_buf_2
XBD14 dq14 dq14_src vdd 0 sg13g2_buf_2
XBD15 dq15 dq15_src vdd 0 sg13g2_buf_2

* macro core
XDUT acc rd wr rst_n aq0 aq1 aq2 aq3
+ dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 dq8 dq9 dq10 dq11 dq12 dq13 dq14 dq15
+ trim0 trim1 trim2
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd 0 clinch_core

* output loads: wire and one inverter each
.include $ROOT/benches/q_loads.sp

* KLU and reltol 1e-3 run the whole macro 3 to 4 times faster (t_access moves by 2%).
* rshunt stops the timestep collapse that KLU met in the clock buffer at 1.08 V, 125 C.
* xtrtol keeps the analog truncation tolerance that the d_cosim devices would cut to 1.
.option method=gear reltol=1e-3 klu rshunt=1e12 xtrtol=7
* the delay line's inverter chain fails gmin stepping when cold: seed its input high
.nodeset v(xdut.dl_b)={vdd}
.include $ROOT/benches/power_up_core.sp
