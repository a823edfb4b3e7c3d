model sense: sense amplifier offset, decision and output time, delay-line tap
* The model bench runs this deck with the extracted column's wiring as parameters:
* c_bl, c_blb, c_sae, c_q (fF on one column's nets), v_low and v_high (mV).

.param vin=0.05
.param polarity=1
.param vbl={vdd - max(0, -vin)}
.param vblb={vdd - max(0, vin)}

* supply
Vsupply vdd 0 {vdd}

* input split: vin from 0 to 3 ns, then -vin while SAE is low
Vbl_source bl_source 0 pwl(0 {vbl} 3n {vbl} 3.05n {vdd - max(0, vin)} 12n {vdd - max(0, vin)})
Vblb_source blb_source 0 pwl(0 {vblb} 3n {vblb} 3.05n {vdd - max(0, -vin)} 12n {vdd - max(0, -vin)})

* bit lines float through 30 kOhm of rhigh during the decision
Xr_bl bl_source bl 0 rhigh w=0.5e-6 l=10e-6
Xr_blb blb_source blb 0 rhigh w=0.5e-6 l=10e-6

* bit-line load: extracted wiring, the column's precharge and write driver (both off),
* and the access drains of 16 cells with their word lines off, half of them holding 0
Cbl bl 0 {c_bl * 1e-15}
Cblb blb 0 {c_blb * 1e-15}
Xprecharge vdd bl blb vdd precharge_eq
Xwrite 0 0 bl blb vdd 0 write_driver
Xhalf_bl_1_0 0 bl vdd cell_bl_1 vdd 0 st8t_half_plain
Xhalf_bl_1_1 0 bl vdd cell_bl_1 vdd 0 st8t_half_plain
Xhalf_bl_1_2 0 bl vdd cell_bl_1 vdd 0 st8t_half_plain
Xhalf_bl_1_3 0 bl vdd cell_bl_1 vdd 0 st8t_half_plain
Xhalf_bl_1_4 0 bl vdd cell_bl_1 vdd 0 st8t_half_plain
Xhalf_bl_1_5 0 bl vdd cell_bl_1 vdd 0 st8t_half_plain
Xhalf_bl_1_6 0 bl vdd cell_bl_1 vdd 0 st8t_half_plain
Xhalf_bl_1_7 0 bl vdd cell_bl_1 vdd 0 st8t_half_plain
Xhalf_bl_0_0 0 bl 0 cell_bl_0 vdd 0 st8t_half_plain
Xhalf_bl_0_1 0 bl 0 cell_bl_0 vdd 0 st8t_half_plain
Xhalf_bl_0_2 0 bl 0 cell_bl_0 vdd 0 st8t_half_plain
Xhalf_bl_0_3 0 bl 0 cell_bl_0 vdd 0 st8t_half_plain
Xhalf_bl_0_4 0 bl 0 cell_bl_0 vdd 0 st8t_half_plain
Xhalf_bl_0_5 0 bl 0 cell_bl_0 vdd 0 st8t_half_plain
Xhalf_bl_0_6 0 bl 0 cell_bl_0 vdd 0 st8t_half_plain
Xhalf_bl_0_7 0 bl 0 cell_bl_0 vdd 0 st8t_half_plain
Xhalf_blb_1_0 0 blb vdd cell_blb_1 vdd 0 st8t_half_st
Xhalf_blb_1_1 0 blb vdd cell_blb_1 vdd 0 st8t_half_st
Xhalf_blb_1_2 0 blb vdd cell_blb_1 vdd 0 st8t_half_st
Xhalf_blb_1_3 0 blb vdd cell_blb_1 vdd 0 st8t_half_st
Xhalf_blb_1_4 0 blb vdd cell_blb_1 vdd 0 st8t_half_st
Xhalf_blb_1_5 0 blb vdd cell_blb_1 vdd 0 st8t_half_st
Xhalf_blb_1_6 0 blb vdd cell_blb_1 vdd 0 st8t_half_st
Xhalf_blb_1_7 0 blb vdd cell_blb_1 vdd 0 st8t_half_st
Xhalf_blb_0_0 0 blb 0 cell_blb_0 vdd 0 st8t_half_st
Xhalf_blb_0_1 0 blb 0 cell_blb_0 vdd 0 st8t_half_st
Xhalf_blb_0_2 0 blb 0 cell_blb_0 vdd 0 st8t_half_st
Xhalf_blb_0_3 0 blb 0 cell_blb_0 vdd 0 st8t_half_st
Xhalf_blb_0_4 0 blb 0 cell_blb_0 vdd 0 st8t_half_st
Xhalf_blb_0_5 0 blb 0 cell_blb_0 vdd 0 st8t_half_st
Xhalf_blb_0_6 0 blb 0 cell_blb_0 vdd 0 st8t_half_st
Xhalf_blb_0_7 0 blb 0 cell_blb_0 vdd 0 st8t_half_st

* sense enable from the delay line, as in the macro
.param code=7
Vtrim0 trim0_src 0 {vdd * (code - 2 * floor(code / 2))}
Vtrim1 trim1_src 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
Vtrim2 trim2_src 0 {vdd * floor(code / 4)}
Xtrim0_buffer trim0 trim0_src vdd 0 sg13g2_buf_2
Xtrim1_buffer trim1 trim1_src vdd 0 sg13g2_buf_2
Xtrim2_buffer trim2 trim2_src vdd 0 sg13g2_buf_2
Vdl_source dl_source 0 pwl(0 {vdd} 0.3n {vdd} 0.35n 0 2.3n 0 2.35n {vdd} 10.3n {vdd} 10.35n 0 12.3n 0 12.35n {vdd})
Xdl_buffer dl_b dl_source vdd 0 sg13g2_buf_2
Xline dl_b trim0 trim1 trim2 sae vdd 0 delay_line

* the other 15 columns on SAE: their sense amplifiers and wiring
Csae sae 0 {16 * c_sae * 1e-15}
Xsae_load_0 sae vdd vdd q_load vdd 0 sense_amp
Xsae_load_1 sae vdd vdd q_load vdd 0 sense_amp
Xsae_load_2 sae vdd vdd q_load vdd 0 sense_amp
Xsae_load_3 sae vdd vdd q_load vdd 0 sense_amp
Xsae_load_4 sae vdd vdd q_load vdd 0 sense_amp
Xsae_load_5 sae vdd vdd q_load vdd 0 sense_amp
Xsae_load_6 sae vdd vdd q_load vdd 0 sense_amp
Xsae_load_7 sae vdd vdd q_load vdd 0 sense_amp
Xsae_load_8 sae vdd vdd q_load vdd 0 sense_amp
Xsae_load_9 sae vdd vdd q_load vdd 0 sense_amp
Xsae_load_10 sae vdd vdd q_load vdd 0 sense_amp
Xsae_load_11 sae vdd vdd q_load vdd 0 sense_amp
Xsae_load_12 sae vdd vdd q_load vdd 0 sense_amp
Xsae_load_13 sae vdd vdd q_load vdd 0 sense_amp
Xsae_load_14 sae vdd vdd q_load vdd 0 sense_amp

* device under test
Xsa sae bl blb q vdd 0 sense_amp

* output: the column's own wiring, 20 fF of wire and the next stage
Cq q 0 {c_q * 1e-15}
Xwire_q q 0 cparasitic C=20f
Xnext qn q vdd 0 sg13g2_inv_1

* Q starts low: the first decision raises it, the second lowers it
.ic v(xsa.hold)=0
.nodeset v(dl_b)={vdd}

* step bound over the timed decisions
* A sine across a capacitor holds the step near 2.3 ps from DL_B's falling corner to past Q,
* without breakpoints, and the step grows to 250 ps elsewhere. Each window starts on a
* breakpoint, where the step is already small, and lasts a whole number of periods, so that its
* second sine cancels the first (records/model_convergence.md).
.param window=1
Vwindow_0 window_0 0 sin(0 {window} 15g 0.3n)
Vclose_0 close_0 window_0 sin(0 {-window} 15g 1.5n)
Vwindow_10 window_10 close_0 sin(0 {window} 15g 10.3n)
Vclose_10 close_10 window_10 sin(0 {-window} 15g 11.5n)
Cwindow close_10 0 1p

.option method=gear reltol=1e-4
.csparam vsup={vdd}

.control
let level = 0.9 * vsup
set high = "$&level"
let level = 0.1 * vsup
set low = "$&level"
let level = 0.5 * vsup
set half = "$&level"

* The decision is timed at HOLD_B, the SR latch's output, so that all of the latch's
* dependence on the split falls in it; the output time is HOLD_B to Q.
* decision and output times at the low and the high split, rising and falling Q
foreach index 0 1
  set input = low
  let value = v_low * 1e-3
  if $index = 1
    set input = high
    let value = v_high * 1e-3
  end
  set vtry = "$&value"
  alterparam vin = $vtry
  reset
  tran 5p 14n 0 250p
  let t_rise_decide = -1
  let t_rise_q = -1
  let t_fall_decide = -1
  let t_fall_q = -1
  meas tran t_rise_decide trig v(sae) val=$half rise=1 targ v(xsa.hold_b) val=$half fall=1
  meas tran t_rise_q trig v(sae) val=$half rise=1 targ v(q) val=$half rise=1
  meas tran t_fall_decide trig v(sae) val=$half rise=2 targ v(xsa.hold_b) val=$half td=10n rise=1
  meas tran t_fall_q trig v(sae) val=$half rise=2 targ v(q) val=$half td=10n fall=1
  if t_rise_decide le 0 | t_rise_q le t_rise_decide
    echo "model_sense: error: no rising decision at the $input split"
    quit 1
  end
  if t_fall_decide le 0 | t_fall_q le t_fall_decide
    echo "model_sense: error: no falling decision at the $input split"
    quit 1
  end
  let last = length(v(q)) - 1
  if v(q)[last] gt $low
    echo "model_sense: error: Q did not fall and hold at the $input split"
    quit 1
  end
  let value = t_rise_decide * 1e9
  echo "sense_rise_decide_$input = $&value"
  let value = t_rise_q * 1e9
  echo "sense_rise_q_$input = $&value"
  let value = t_fall_decide * 1e9
  echo "sense_fall_decide_$input = $&value"
  let value = t_fall_q * 1e9
  echo "sense_fall_q_$input = $&value"
  let t_line = -1
  meas tran t_line trig v(dl_b) val=$half fall=1 targ v(sae) val=$half rise=1
  let value = t_line * 1e9
  echo "line_7_$input = $&value"
end

* the delay line at its slowest code
alterparam code = 0
reset
tran 5p 3n 0 250p
let t_line = -1
meas tran t_line trig v(dl_b) val=$half fall=1 targ v(sae) val=$half rise=1
if t_line le 0
  echo "model_sense: error: no sense enable at code 0"
  quit 1
end
let value = t_line * 1e9
echo "line_0 = $&value"
alterparam code = 7

* offset: signed input at which the decision flips, bisected from +-40 mV in 10 halvings
* The bisection reads only the latch's end state, which gives the same offset at a 20 ps step
* without the windows as at 1.25 ps.
alterparam window = 0
set upper = 0.04
set lower = -0.04
set step = 0
set settled = 0
repeat 12
  if $settled = 1
    break
  end
  if $step = 0
    set vtry = $upper
  else
    if $step = 1
      set vtry = $lower
    else
      let middle = ($upper + $lower) / 2
      set vtry = "$&middle"
    end
  end
  alterparam vin = $vtry
  reset
  tran 20p 2.3n
  let last = length(v(q)) - 1
  let q_end = v(q)[last]
  let a_end = v(xsa.latch_bl)[last]
  let b_end = v(xsa.latch_blb)[last]
  if q_end > $high & a_end < $low & b_end > $high
    set decision = 1
  else
    if q_end < $low & b_end < $low & a_end > $high
      set decision = 0
    else
      if $step > 1
        set decision = 2
      else
        echo "model_sense: error: no decision at vin = $vtry"
        quit 1
      end
    end
  end
  if $step = 0
    if $decision = 0
      echo "model_sense: error: Q = 0 at the upper end of the range"
      quit 1
    end
  end
  if $step = 1
    if $decision = 1
      echo "model_sense: error: Q = 1 at the lower end of the range"
      quit 1
    end
  end
  if $step > 1
    if $decision = 1
      set upper = $vtry
    end
    if $decision = 0
      set lower = $vtry
    end
    if $decision = 2
      set upper = $vtry
      set lower = $vtry
      set settled = 1
    end
  end
  let next = $step + 1
  set step = "$&next"
end
let offset = ($upper + $lower) / 2 * 1000
echo "sense_offset = $&offset"
.endc
.end
