hold leakage: whole macro holding data with the clock stopped
.include $ROOT/trim/codes.sp
.param trim_use = {trim_code}

* supply and pins
* Write words 0 to 15 (odd words FFFF, even words 0000) from 5 ns, read word 0 at 165 ns
* so that every output latch holds a rail, then stop the clock low after 170 ns.
* Address and data stop toggling by 200 ns: an edge inside the window would be
* counted as leakage.
VDD vdd 0 {vdd}
VCLK clk_src 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n 17)
VRST rst_src 0 pwl(0 0 2n 0 2.05n {vdd})
VEN en_src 0 pwl(0 {vdd} 170n {vdd} 170.05n 0)
VWE we_src 0 pwl(0 {vdd} 160n {vdd} 160.05n 0)
VA0 a0_src 0 pulse(0 {vdd} 10n 50p 50p 9.95n 20n 9)
VA1 a1_src 0 pulse(0 {vdd} 20n 50p 50p 19.95n 40n 5)
VA2 a2_src 0 pulse(0 {vdd} 40n 50p 50p 39.95n 80n 2)
VA3 a3_src 0 pulse(0 {vdd} 80n 50p 50p 79.95n 160n 1)
VD d_src 0 pulse(0 {vdd} 10n 50p 50p 9.95n 20n 9)
.include $ROOT/benches/macro_pins.sp
.include $ROOT/spice/array_est.sp
.include $ROOT/spice/column_est.sp
.include $ROOT/spice/st8t_cell.sp

.include $ROOT/benches/power_up_macro.sp
.csparam vsup = {vdd}
.control
save i(vddm) q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
let row = 0
while row lt 16
  let column = 0
  while column lt 16
    set r = "$&row"
    set c = "$&column"
    save xdut.xcore.xarray.xcol{$c}.xcell{$r}.q xdut.xcore.xarray.xcol{$c}.xcell{$r}.qb
    let column = column + 1
  end
  let row = row + 1
end
tran 100p 220n
let last = length(time) - 1
let margin = 0.05 * vsup

* every output and storage node within 5% of a rail
let bad = 0
let bit = 0
while bit lt 16
  set b = "$&bit"
  let level = q{$b}[last]
  if level gt margin
    if level lt vsup - margin
      echo "hold_leak: error: q$b at $&level V"
      let bad = bad + 1
    end
  end
  let bit = bit + 1
end
let row = 0
while row lt 16
  let column = 0
  while column lt 16
    set r = "$&row"
    set c = "$&column"
    foreach node q qb
      let level = xdut.xcore.xarray.xcol{$c}.xcell{$r}.{$node}[last]
      if level gt margin
        if level lt vsup - margin
          echo "hold_leak: error: cell $r,$c $node at $&level V"
          let bad = bad + 1
        end
      end
    end
    let column = column + 1
  end
  let row = row + 1
end
if bad gt 0
  echo "hold_leak: error: $&bad nodes away from the rails"
  quit 1
end

* standby current over the last 10 ns
meas tran i_standby avg i(vddm) from=210n to=220n > /dev/null
let leak_per_bit_na = -i_standby / 256 * 1e9
echo "leak_per_bit_na = $&leak_per_bit_na"
.endc
.end
