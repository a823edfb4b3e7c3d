* macro pins: buffered drive, own supply for the macro, loaded outputs
* A bench defines VDD, VCLK, VRST, VEN, VWE, VA0 to VA3, VD and .param trim_use.

* levels of the macro above the array, which the bench includes
.include $ROOT/spice/clinch_array.sp
.include $ROOT/spice/clinch_core.sp
.include $ROOT/build/seq/seq.sp

* macro supply, apart from the bench's buffers and loads
VDDM vddm 0 {vdd}

* trim pins
VT0 trim0_src 0 {vdd * (trim_use - 2 * floor(trim_use / 2))}
VT1 trim1_src 0 {vdd * (floor(trim_use / 2) - 2 * floor(trim_use / 4))}
VT2 trim2_src 0 {vdd * floor(trim_use / 4)}

* pin drivers
XBCLK clk clk_src vdd 0 sg13g2_buf_2
XBRST rst_n rst_src vdd 0 sg13g2_buf_2
XBEN en en_src vdd 0 sg13g2_buf_2
XBWE we we_src vdd 0 sg13g2_buf_2
XBA0 a0 a0_src vdd 0 sg13g2_buf_2
XBA1 a1 a1_src vdd 0 sg13g2_buf_2
XBA2 a2 a2_src vdd 0 sg13g2_buf_2
XBA3 a3 a3_src vdd 0 sg13g2_buf_2
XBD0 d0 d_src vdd 0 sg13g2_buf_2
XBD1 d1 d_src vdd 0 sg13g2_buf_2
XBD2 d2 d_src vdd 0 sg13g2_buf_2
XBD3 d3 d_src vdd 0 sg13g2_buf_2
XBD4 d4 d_src vdd 0 sg13g2_buf_2
XBD5 d5 d_src vdd 0 sg13g2_buf_2
XBD6 d6 d_src vdd 0 sg13g2_buf_2
XBD7 d7 d_src vdd 0 sg13g2_buf_2
XBD8 d8 d_src vdd 0 sg13g2_buf_2
XBD9 d9 d_src vdd 0 sg13g2_buf_2
XBD10 d10 d_src vdd 0 sg13g2_buf_2
XBD11 d11 d_src vdd 0 sg13g2_buf_2
XBD12 d12 d_src vdd 0 sg13g2_buf_2
XBD13 d13 d_src vdd 0 sg13g2_buf_2
XBD14 d14 d_src vdd 0 sg13g2_buf_2
XBD15 d15 d_src vdd 0 sg13g2_buf_2
XBT0 trim0 trim0_src vdd 0 sg13g2_buf_2
XBT1 trim1 trim1_src vdd 0 sg13g2_buf_2
XBT2 trim2 trim2_src vdd 0 sg13g2_buf_2

* macro
XDUT clk rst_n en we a0 a1 a2 a3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ trim0 trim1 trim2
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vddm 0 clinch_array
.include $ROOT/benches/q_loads.sp

* KLU and reltol 1e-3 run the whole macro 3 to 4 times faster (t_access moves by 2%).
* rshunt stops the timestep collapse that KLU met in the clock buffer at 1.08 V, 125 C.
.option method=gear reltol=1e-3 klu rshunt=1e12
* the delay line's inverter chain fails gmin stepping when cold: seed its input high
.nodeset v(xdut.xcore.dl_b)={vdd}
