hold leakage: whole macro holding data with the clock stopped
.include $ROOT/trim/codes.sp
.param trim_use = {trim_code}

* supply and pins
* The macro starts holding its data: even words 0000, odd words FFFF, every output latch at
* Q = 0 (benches/power_up_hold.sp), the clock stopped low and every pin low, reset released at
* 2 ns. Writing the sixteen words and reading word 0 through the pins left this same state, at
* five times the cost (records/ci_cost.md compares the two decks).
VDD vdd 0 {vdd}
VCLK clk_src 0 0
VRST rst_src 0 pwl(0 0 2n 0 2.05n {vdd})
VEN en_src 0 0
VWE we_src 0 0
VA0 a0_src 0 0
VA1 a1_src 0 0
VA2 a2_src 0 0
VA3 a3_src 0 0
VD d_src 0 0
.include $ROOT/benches/macro_pins.sp
.include $ROOT/spice/array_est.sp
.include $ROOT/spice/column_est.sp
.include $ROOT/spice/st8t_cell.sp

.include $ROOT/benches/power_up_hold.sp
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
tran 100p 30n
let last = length(time) - 1
let margin = 0.05 * vsup

* every output and storage node within 5% of a rail, and every cell holding its word's data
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
    let odd = row - 2 * floor(row / 2)
    let level = xdut.xcore.xarray.xcol{$c}.xcell{$r}.q[last]
    if (level gt vsup / 2) ne (odd gt 0.5)
      echo "hold_leak: error: cell $r,$c holds the wrong value"
      let bad = bad + 1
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
meas tran i_standby avg i(vddm) from=20n to=30n > /dev/null
let leak_per_bit_na = -i_standby / 256 * 1e9
echo "leak_per_bit_na = $&leak_per_bit_na"
.endc
.end
