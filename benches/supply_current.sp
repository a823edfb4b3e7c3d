supply current: alternating writes and reads at 100 MHz, whole macro
.include $ROOT/trim/codes.sp
.param trim_use = {trim_code}

* supply and pins
* Cycle 2m writes word m with data FFFF for even m and 0000 for odd m; cycle 2m+1 reads it.
* Pins change at the clock's falling edge.
VDD vdd 0 {vdd}
VCLK clk_src 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
VRST rst_src 0 pwl(0 0 2n 0 2.05n {vdd})
VEN en_src 0 {vdd}
VWE we_src 0 pulse({vdd} 0 10n 50p 50p 9.95n 20n)
VA0 a0_src 0 pulse(0 {vdd} 20n 50p 50p 19.95n 40n)
VA1 a1_src 0 pulse(0 {vdd} 40n 50p 50p 39.95n 80n)
VA2 a2_src 0 pulse(0 {vdd} 80n 50p 50p 79.95n 160n)
VA3 a3_src 0 pulse(0 {vdd} 160n 50p 50p 159.95n 320n)
VD d_src 0 pulse({vdd} 0 20n 50p 50p 19.95n 40n)
.include $ROOT/benches/macro_pins.sp
.include $ROOT/spice/array_est.sp
.include $ROOT/spice/column_est.sp
.include $ROOT/spice/st8t_cell.sp

.include $ROOT/benches/power_up_macro.sp
.control
save i(vddm)
* The step is bounded at 250 ps, not tran's default 100 ps: the average moved by 0.3% for 18%
* fewer time points (records/ci_cost.md); where the circuit switches, the error control sets the step.
tran 100p 246n 0 250p

* 20 cycles after 4 of warm-up
meas tran i_supply avg i(vddm) from=45n to=245n > /dev/null
let i_avg_ua = -i_supply * 1e6
echo "i_avg_ua = $&i_avg_ua"
.endc
.end
