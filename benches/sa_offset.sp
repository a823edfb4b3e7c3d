sense amplifier offset and sense time
* sense_amp on two 16-cell bit lines; the offset is bisected within one run

* input: signed split vin = V(BL) - V(BLB); the falling line sits vin below VDD
.param vin=0.09
.param vbl={vdd - max(0, -vin)}
.param vblb={vdd - max(0, vin)}

* supply
Vsupply vdd 0 {vdd}

* bit-line sources through 30 kOhm of rhigh: the lines float during the decision
Vbl_source bl_source 0 {vbl}
Vblb_source blb_source 0 {vblb}
Xr_bl bl_source bl 0 rhigh w=0.5e-6 l=10e-6
Xr_blb blb_source blb 0 rhigh w=0.5e-6 l=10e-6

* bit-line wire, 16 x 2.5 um at 0.17 fF/um
Xwire_bl bl 0 cparasitic C=7f
Xwire_blb blb 0 cparasitic C=7f

* sixteen access drains on each line, word lines off
Xcell_bl_1 bl 0 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
Xcell_bl_2 bl 0 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
Xcell_bl_3 bl 0 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
Xcell_bl_4 bl 0 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
Xcell_bl_5 bl 0 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
Xcell_bl_6 bl 0 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
Xcell_bl_7 bl 0 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
Xcell_bl_8 bl 0 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
Xcell_bl_9 bl 0 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
Xcell_bl_10 bl 0 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
Xcell_bl_11 bl 0 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
Xcell_bl_12 bl 0 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
Xcell_bl_13 bl 0 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
Xcell_bl_14 bl 0 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
Xcell_bl_15 bl 0 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
Xcell_bl_16 bl 0 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
Xcell_blb_1 blb 0 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
Xcell_blb_2 blb 0 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
Xcell_blb_3 blb 0 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
Xcell_blb_4 blb 0 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
Xcell_blb_5 blb 0 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
Xcell_blb_6 blb 0 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
Xcell_blb_7 blb 0 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
Xcell_blb_8 blb 0 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
Xcell_blb_9 blb 0 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
Xcell_blb_10 blb 0 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
Xcell_blb_11 blb 0 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
Xcell_blb_12 blb 0 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
Xcell_blb_13 blb 0 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
Xcell_blb_14 blb 0 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
Xcell_blb_15 blb 0 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
Xcell_blb_16 blb 0 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1

* sense enable: PWL with 50 ps edges through buf_2
Vsae_in sae_in 0 pwl(0 0 0.3n 0 0.35n {vdd} 2.8n {vdd} 2.85n 0)
Xsae_buffer sae sae_in vdd 0 sg13g2_buf_2

* device under test
Xsa sae bl blb q vdd 0 sense_amp

* output: 20 fF of wire and the next stage
Xwire_q q 0 cparasitic C=20f
Xnext qn q vdd 0 sg13g2_inv_1

* Q starts low, so the sense-time run moves it to 1
.ic v(xsa.hold)=0

.option method=gear reltol=1e-4
.csparam vsup={vdd}

.control
* state lives in variables: each tran opens a new plot
let level = 0.9 * vsup
set high = "$&level"
let level = 0.1 * vsup
set low = "$&level"
let level = 0.5 * vsup
set half = "$&level"

* sense time at +90 mV: Q must rise, then hold while the StrongARM resets
alterparam vin = 0.09
reset
tran 5p 4.5n
* SAE and Q crossings at half supply, interpolated
let wave = v(sae)
let crossing = -1
let k = 1
while k < length(time)
  if wave[k] >= $half & wave[k-1] < $half
    let crossing = time[k-1] + ($half - wave[k-1]) * (time[k] - time[k-1]) / (wave[k] - wave[k-1])
    break
  end
  let k = k + 1
end
let t_sae = crossing
let wave = v(q)
let crossing = -1
let k = 1
while k < length(time)
  if wave[k] >= $half & wave[k-1] < $half
    let crossing = time[k-1] + ($half - wave[k-1]) * (time[k] - time[k-1]) / (wave[k] - wave[k-1])
    break
  end
  let k = k + 1
end
let t_q = crossing
if t_sae < 0 | t_q < t_sae
  echo "ERROR: no SAE or Q crossing at +90 mV"
  quit 1
end
let last = length(v(q)) - 1
if v(q)[last] < $high
  echo "ERROR: Q did not rise and hold at +90 mV"
  quit 1
end
if v(xsa.latch_bl)[last] < $high | v(xsa.latch_blb)[last] < $high
  echo "ERROR: StrongARM did not reset"
  quit 1
end
let delay = (t_q - t_sae) * 1e9
set t_sense = "$&delay"
let kick_bl = (vsup - vecmin(v(bl))) * 1000
let kick_blb = (vsup - 0.09 - vecmin(v(blb))) * 1000
echo "kickback: BL dips $&kick_bl mV, BLB dips $&kick_blb mV"

* bisection: Q = 1 at the upper end, 0 at the lower end, then 12 halvings
set upper = 0.08
set lower = -0.08
set step = 0
* a latch still undecided at the end of the window sits on its trip point: that input is the
* offset (both ends of the range must still decide, so a latch that never resolves fails)
set settled = 0
repeat 14
  if $settled = 1
    let next = $step + 1
    set step = "$&next"
    continue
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
  tran 5p 2.4n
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
        echo "metastable at vin = $vtry: the bisection ends there"
        set decision = 2
      else
        echo "ERROR: no valid decision at vin = $vtry"
        quit 1
      end
    end
  end
  if $step = 0
    if $decision = 0
      echo "ERROR: Q = 0 at the upper end of the range"
      quit 1
    end
  end
  if $step = 1
    if $decision = 1
      echo "ERROR: Q = 1 at the lower end of the range"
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

echo "offset_mv = $&offset"
echo "t_sense_ns = $t_sense"
.endc
.end
