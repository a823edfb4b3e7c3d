read path: access time and bit-line split, whole macro with the sequencer as transistors
.include $ROOT/trim/codes.sp
.param trim_use = {trim_code}

* supply and pins
* Write W0 = 0000 at 5 ns and W15 = FFFF at 15 ns, read W15 at 25 ns (primes every Q),
* read W0 at 35 ns, read W15 at 45 ns. Pins change at the clock's falling edge.
VDD vdd 0 {vdd}
VCLK clk_src 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
VRST rst_src 0 pwl(0 0 2n 0 2.05n {vdd})
VEN en_src 0 pwl(0 {vdd} 50n {vdd} 50.05n 0)
VWE we_src 0 pwl(0 {vdd} 20n {vdd} 20.05n 0)
VA0 a0_src 0 pwl(0 0 10n 0 10.05n {vdd} 30n {vdd} 30.05n 0 40n 0 40.05n {vdd})
VA1 a1_src 0 pwl(0 0 10n 0 10.05n {vdd} 30n {vdd} 30.05n 0 40n 0 40.05n {vdd})
VA2 a2_src 0 pwl(0 0 10n 0 10.05n {vdd} 30n {vdd} 30.05n 0 40n 0 40.05n {vdd})
VA3 a3_src 0 pwl(0 0 10n 0 10.05n {vdd} 30n {vdd} 30.05n 0 40n 0 40.05n {vdd})
VD d_src 0 pwl(0 0 10n 0 10.05n {vdd})
.include $ROOT/benches/macro_pins.sp
.include $ROOT/spice/array.sp

.include $ROOT/benches/power_up_drawn.sp

* Two runs of 40 at sf, 1.08 V, -40 C stopped with "timestep too small" on the quiet clock
* net before the first edge under KLU; a tenfold lower rshunt runs them, with figures equal to
* the sparse solver's within 0.01 mV. Its 11 pA a node at 1.08 V is no figure of this bench.
.option rshunt=1e11

* Sines across capacitors bound the step in each timed read through the error control, with no
* breakpoints: near 2 ps for 0.5 ns after the clock edge, 1.3 ps from there until SAE rises and
* 3.5 ps until every Q has settled. A 20 ps grid left the split 11 mV high at ff; this deck is
* within 1 mV and 1 ps of a 2.5 ps grid. tran's 100 ps holds elsewhere, as 200 ps moved t_access
* by 4 ps (records/read_convergence.md).
.include $ROOT/benches/read_grid.sp
.csparam vsup = {vdd}
.control
save clk xdut.xcore.sae q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
let index = 0
while index lt 16
  set i = "$&index"
  save xdut.xcore.xarray.xcol{$i}.bl xdut.xcore.xarray.xcol{$i}.blb xdut.xcore.wl{$i}
  let index = index + 1
end
tran 100p 52n
let half = vsup / 2
let failures = 0

* A failed measure keeps the value it had, so each one starts from -1 and is checked.
let last = length(time) - 1
let stop = time[last]
if stop lt 51.9n
  echo "read_path: error: the transient stopped early"
  quit 1
end

* access: clock pin to the last Q of the read of W0 (falls) and of W15 (rises)
let t_access = 0
let bit = 0
while bit lt 16
  set b = "$&bit"
  let t_fall = -1
  let t_rise = -1
  meas tran t_fall trig v(clk) val=$&half td=34n rise=1 targ v(q$b) val=$&half td=34n fall=1 > /dev/null
  meas tran t_rise trig v(clk) val=$&half td=44n rise=1 targ v(q$b) val=$&half td=44n rise=1 > /dev/null
  if t_fall lt 0
    echo "read_path: error: q$b did not fall in the read of W0"
    let failures = failures + 1
  end
  if t_rise lt 0
    echo "read_path: error: q$b did not rise in the read of W15"
    let failures = failures + 1
  end
  if t_fall gt 9.5n
    echo "read_path: error: q$b fell outside the cycle of the read of W0"
    let failures = failures + 1
  end
  if t_rise gt 9.5n
    echo "read_path: error: q$b rose outside the cycle of the read of W15"
    let failures = failures + 1
  end
  if t_fall gt t_access
    let t_access = t_fall
  end
  if t_rise gt t_access
    let t_access = t_rise
  end
  let bit = bit + 1
end

* split at sense enable, signed toward the stored value
let t_sae0 = -1
let t_sae15 = -1
let t_clk_sae = -1
meas tran t_sae0 when v(xdut.xcore.sae)=$&half rise=1 td=34n > /dev/null
meas tran t_sae15 when v(xdut.xcore.sae)=$&half rise=1 td=44n > /dev/null
meas tran t_clk_sae trig v(clk) val=$&half td=34n rise=1 targ v(xdut.xcore.sae) val=$&half td=34n rise=1 > /dev/null
if t_sae0 lt 0
  echo "read_path: error: no sense enable in the read of W0"
  quit 1
end
if t_sae15 lt 0
  echo "read_path: error: no sense enable in the read of W15"
  quit 1
end
let split = 10
let column = 0
while column lt 16
  set c = "$&column"
  meas tran bl0 find v(xdut.xcore.xarray.xcol{$c}.bl) at=$&t_sae0 > /dev/null
  meas tran blb0 find v(xdut.xcore.xarray.xcol{$c}.blb) at=$&t_sae0 > /dev/null
  meas tran bl15 find v(xdut.xcore.xarray.xcol{$c}.bl) at=$&t_sae15 > /dev/null
  meas tran blb15 find v(xdut.xcore.xarray.xcol{$c}.blb) at=$&t_sae15 > /dev/null
  if blb0 - bl0 lt split
    let split = blb0 - bl0
  end
  if bl15 - blb15 lt split
    let split = bl15 - blb15
  end
  let column = column + 1
end

* word lines that are not addressed
let glitch = 0
let row = 1
while row lt 15
  set r = "$&row"
  meas tran peak max v(xdut.xcore.wl{$r}) > /dev/null
  if peak gt glitch
    let glitch = peak
  end
  let row = row + 1
end
* W0 and W15 only while they are not addressed: each window opens 3 ns after the clock falls,
* when the last addressed row is off (it falls 1.7 ns after the clock at ss, 1.08 V, -40 C)
meas tran peak0 max v(xdut.xcore.wl0) from=13n to=32n > /dev/null
meas tran peak0b max v(xdut.xcore.wl0) from=43n to=52n > /dev/null
meas tran peak15 max v(xdut.xcore.wl15) from=0 to=12n > /dev/null
meas tran peak15b max v(xdut.xcore.wl15) from=33n to=42n > /dev/null
foreach edge peak0 peak0b peak15 peak15b
  if $edge gt glitch
    let glitch = $edge
  end
end

if failures gt 0
  echo "read_path: error: $&failures outputs did not switch"
  quit 1
end
let t_access_ns = t_access * 1e9
let split_mv = split * 1e3
let wl_glitch_mv = glitch * 1e3
let t_sae_ns = t_clk_sae * 1e9
echo "t_access_ns = $&t_access_ns"
echo "split_mv = $&split_mv"
echo "wl_glitch_mv = $&wl_glitch_mv"
echo "t_sae_ns = $&t_sae_ns"
.endc
.end
