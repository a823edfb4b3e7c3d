reset during an access: whole macro with the sequencer as transistors
.include $ROOT/trim/codes.sp
.param trim_use = {trim_code}

* supply and pins
* Four accesses, each cut by RST_N: read W10 (clock rises at 2 ns), cut after SAE; read W3
* (12 ns), cut 0.2 ns after CLK; read W15 (22 ns), cut between its word line and SAE; write 0000
* into W5 (32 ns), cut with the word line and WDEN high. RST_N rises 1.5 ns after each falling
* clock edge, and the pins change at that edge. W3, W10 and W15 hold 0000 and every other word
* FFFF, so the bit lines that a read or the write pulls low can flip any word that a stray word
* line opens.
VDD vdd 0 {vdd}
VCLK clk_src 0 pulse(0 {vdd} 2n 50p 50p 4.95n 10n)
VEN en_src 0 {vdd}
VWE we_src 0 pwl(0 0 27n 0 27.05n {vdd})
VA0 a0_src 0 pwl(0 0 7n 0 7.05n {vdd})
VA1 a1_src 0 pwl(0 {vdd} 27n {vdd} 27.05n 0)
VA2 a2_src 0 pwl(0 0 17n 0 17.05n {vdd})
VA3 a3_src 0 pwl(0 {vdd} 7n {vdd} 7.05n 0 17n 0 17.05n {vdd} 27n {vdd} 27.05n 0)
VD d_src 0 0
.include $ROOT/benches/macro_pins.sp
.include $ROOT/spice/array.sp
.include $ROOT/benches/reset_state.sp

* RST_N source: the lowest of three
VRST rst_fixed 0 pwl(0 0 0.5n 0 0.55n {vdd})
Brst rst_src 0 V = min(v(rst_fixed), min(v(rst_event), v(rst_timed)))

* cut after an edge inside the macro
* The read of W10 is cut as SAE rises and the write of W5 2 ns after its word line rises, each
* through a flop held clear outside its own cycle.
.param cut_sense = 1p
.param cut_write = 2n
Bsense sense 0 V = v(xdut.xcore.sae)
Bwrite write 0 V = v(xdut.xcore.wl5)
VIDLE_SENSE idle_sense 0 pwl(0 {vdd} 1.5n {vdd} 1.55n 0 8.5n 0 8.55n {vdd})
VIDLE_WRITE idle_write 0 pwl(0 {vdd} 31.5n {vdd} 31.55n 0 38.5n 0 38.55n {vdd})
Abridges [sense write idle_sense idle_write] [sense_d write_d clear_sense clear_write] half_supply
Aone one logic_one
Acut_sense one sense_d NULL clear_sense cut_sense NULL cut_after_sense
Acut_write one write_d NULL clear_write cut_write NULL cut_in_write
Anor [cut_sense cut_write] rst_event_d nor_gate
Adac [rst_event_d] [rst_event] reset_driver
.model half_supply adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model logic_one d_pullup(load=0)
.model cut_after_sense d_dff(clk_delay={cut_sense} set_delay=1e-12 reset_delay=1e-12
+ rise_delay=1e-12 fall_delay=1e-12 ic=0)
.model cut_in_write d_dff(clk_delay={cut_write} set_delay=1e-12 reset_delay=1e-12
+ rise_delay=1e-12 fall_delay=1e-12 ic=0)
.model nor_gate d_nor(rise_delay=1e-12 fall_delay=1e-12)
.model reset_driver dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50e-12 t_fall=50e-12)

* cut at a time taken from the first read
* The RST_N buffer, which drives every reset pin of the sequencer, takes longer at ss than the
* window from the word line to SAE, so no edge inside that read can start its cut in time. The
* transient stops after the read of W10, which runs uncut until SAE, and the control section
* sets the two instants (in ns, in VCUT_CLOCK and VCUT_WORD_LINE) from that read's clock, word
* line, SAE and RST_N buffer. Each falls with a 50 ps edge centred there and rises at a fixed time.
VCUT_CLOCK cut_clock 0 100
VCUT_WORD_LINE cut_word_line 0 100
Btimed rst_timed 0 V = {vdd} * min(1, 1
+ - max(0, min(1, (time - v(cut_clock) * 1e-9) / 50e-12 + 0.5)) + max(0, min(1, (time - 18.5e-9) / 50e-12))
+ - max(0, min(1, (time - v(cut_word_line) * 1e-9) / 50e-12 + 0.5)) + max(0, min(1, (time - 28.5e-9) / 50e-12)))

.csparam vsup = {vdd}
.control
save clk rst_n rst_src xdut.xcore.sae xdut.xcore.wden xdut.xcore.wlen xdut.aq0 xdut.aq2
let row = 0
while row lt 16
  set r = "$&row"
  save xdut.xcore.wl{$r}
  let column = 0
  while column lt 16
    set c = "$&column"
    save xdut.xcore.xarray.xcol{$c}.xcell{$r}_q xdut.xcore.xarray.xcol{$c}.xcell{$r}_qb
    let column = column + 1
  end
  let row = row + 1
end
let half = vsup / 2
let margin = 0.1 * vsup
let failures = 0

* A failed measure keeps the value it had, so each one starts from -1 and is checked.
* run the first read
* tran's 200 ps bound holds every word-line peak within 0.1 mV of a 12.5 ps bound at ss and ff.
stop when time > 10n
tran 10p 40n 0 200p
let t_clk = -1
let t_wl = -1
let t_sae = -1
let t_rst = -1
let t_src = -1
meas tran t_clk when v(clk)=$&half rise=1 > /dev/null
meas tran t_wl when v(xdut.xcore.wl10)=$&half rise=1 > /dev/null
meas tran t_sae when v(xdut.xcore.sae)=$&half rise=1 > /dev/null
meas tran t_rst when v(rst_n)=$&half fall=1 td=1n > /dev/null
meas tran t_src when v(rst_src)=$&half fall=1 td=1n > /dev/null
let found = (t_clk gt 0) & (t_wl gt 0) & (t_sae gt 0) & (t_rst gt 0) & (t_src gt 0)
if found eq 0
  echo "reset: error: the read of W10 gave no clock, word line, SAE or RST_N edge to time the others by"
  quit 1
end

* set the next two instants: 0.2 ns after CLK, and halfway from the word line to SAE
let lag = t_rst - t_src
let at_clock = (t_clk + 10n + 0.2n - lag) * 1e9
let at_word_line = (20n + (t_wl + t_sae) / 2 - lag) * 1e9
alter vcut_clock dc = $&at_clock
alter vcut_word_line dc = $&at_word_line
delete all
resume
let last = length(time) - 1
let stop = time[last]
if stop lt 39.9n
  echo "reset: error: the transient stopped early"
  quit 1
end

* address of each access and the data at the start
compose address values 10 3 15 5
compose initial values 1 1 1 0 1 1 1 1 1 1 0 1 1 1 1 0
set digits = ( 0 1 2 3 4 5 6 7 8 9 a b c d e f )

* check the initial state
let row = 0
while row lt 16
  set r = "$&row"
  let column = 0
  while column lt 16
    set c = "$&column"
    let level = xdut.xcore.xarray.xcol{$c}.xcell{$r}_q[0]
    let expected = initial[row] * vsup
    if abs(level - expected) gt margin
      echo "reset: error: cell $r,$c starts at $&level V"
      let failures = failures + 1
    end
    let column = column + 1
  end
  let row = row + 1
end
if failures gt 0
  echo "reset: error: $&failures cells did not start from their initial data"
  quit 1
end

* time each access, check its window and find the peaks of the other word lines
* An access's cycle runs from 2 ns before its clock edge to 8 ns after it. Times are from the
* CLK pin, -1 where there was no edge.
let sae_uncut = -1
let glitch = 0
let case = 0
while case lt 4
  let from = 10n * case
  let to = from + 10n
  let fall = from + 7n
  let word = address[case]
  set a = "$&word"
  let t_clk = -1
  let t_rst = -1
  let t_wl = -1
  let t_sae = -1
  meas tran t_clk when v(clk)=$&half rise=1 td=$&from > /dev/null
  meas tran t_rst when v(rst_n)=$&half fall=1 td=$&from > /dev/null
  meas tran t_wl when v(xdut.xcore.wl{$a})=$&half rise=1 td=$&from > /dev/null
  meas tran t_sae when v(xdut.xcore.sae)=$&half rise=1 td=$&from > /dev/null
  let found = (t_clk gt 0) & (t_clk lt fall) & (t_rst gt 0) & (t_rst lt fall)
  if found eq 0
    echo "reset: error: no clock edge or no RST_N fall in the access to W$a"
    quit 1
  end
  let rst_ns = floor((t_rst - t_clk) * 1e12 + 0.5) / 1000
  let wl_ns = -1
  let sae_ns = -1
  if (t_wl gt 0) & (t_wl lt fall)
    let wl_ns = floor((t_wl - t_clk) * 1e12 + 0.5) / 1000
  end
  if (t_sae gt 0) & (t_sae lt fall)
    let sae_ns = floor((t_sae - t_clk) * 1e12 + 0.5) / 1000
  end

  * check the window
  if case eq 0
    echo "reset: read of W$a, RST_N after SAE"
    let hit = (sae_ns gt 0) & (rst_ns gt sae_ns)
    let sae_uncut = sae_ns
  end
  if case eq 1
    echo "reset: read of W$a, RST_N 0.2 ns after CLK"
    let hit = abs(rst_ns - 0.2) le 0.02
  end
  if case eq 2
    echo "reset: read of W$a, RST_N between the word line and SAE (SAE of the uncut read $&sae_uncut ns)"
    let hit = (wl_ns gt 0) & (rst_ns gt wl_ns) & (rst_ns lt sae_uncut)
    if sae_ns gt 0
      if rst_ns gt sae_ns
        let hit = 0
      end
    end
  end
  if case eq 3
    echo "reset: write of W$a, RST_N while the word line and WDEN are high"
    let level_wl = -1
    let level_wden = -1
    meas tran level_wl find v(xdut.xcore.wl{$a}) at=$&t_rst > /dev/null
    meas tran level_wden find v(xdut.xcore.wden) at=$&t_rst > /dev/null
    let hit = (level_wl gt half) & (level_wden gt half)

    * time the race of the cut write: WLEN falling against the flops clearing AQ0 and AQ2
    let t_wlen = -1
    let t_aq0 = -1
    let t_aq2 = -1
    meas tran t_wlen when v(xdut.xcore.wlen)=$&half fall=1 td=$&t_rst > /dev/null
    meas tran t_aq0 when v(xdut.aq0)=$&half fall=1 td=$&t_rst > /dev/null
    meas tran t_aq2 when v(xdut.aq2)=$&half fall=1 td=$&t_rst > /dev/null
    let found = (t_wlen gt 0) & (t_aq0 gt 0) & (t_aq2 gt 0)
    if found eq 0
      echo "reset: error: no fall of WLEN, AQ0 or AQ2 after the cut write"
      quit 1
    end
    let race_ns = floor((min(t_aq0, t_aq2) - t_wlen) * 1e12 + 0.5) / 1000
    echo "reset: write of W$a: WLEN falls $&race_ns ns before AQ moves"
  end
  echo "reset: W$a from CLK: RST_N $&rst_ns ns, word line $&wl_ns ns, SAE $&sae_ns ns"
  if hit eq 0
    echo "reset: error: the access to W$a missed its window"
    let failures = failures + 1
  end

  * find the peaks of the word lines it does not address, in mV
  set peaks = ""
  let row = 0
  while row lt 16
    if row ne word
      set r = "$&row"
      let peak = -1
      meas tran peak max v(xdut.xcore.wl{$r}) from=$&from to=$&to > /dev/null
      if peak lt -0.5
        echo "reset: error: no peak of word line $r in the access to W$a"
        quit 1
      end
      if peak gt glitch
        let glitch = peak
      end
      let peak_mv = floor(peak * 1e4 + 0.5) / 10
      set peaks = "$peaks $r:$&peak_mv"
    end
    let row = row + 1
  end
  echo "reset: W$a, peaks of the other word lines (row:mV):$peaks"
  let case = case + 1
end

* find the closest approach to a flip
* It is the smallest difference between a cell's two nodes, signed toward its data, over the
* run and every cell but the written word's.
let closest = vsup
let closest_row = -1
let closest_column = -1
let row = 0
while row lt 16
  if row ne 5
    set r = "$&row"
    let sign = 2 * initial[row] - 1
    let column = 0
    while column lt 16
      set c = "$&column"
      let difference = vecmin((xdut.xcore.xarray.xcol{$c}.xcell{$r}_q - xdut.xcore.xarray.xcol{$c}.xcell{$r}_qb) * sign)
      if difference lt closest
        let closest = difference
        let closest_row = row
        let closest_column = column
      end
      let column = column + 1
    end
  end
  let row = row + 1
end
let closest_mv = floor(closest * 1e4 + 0.5) / 10
echo "reset: smallest storage margin $&closest_mv mV, word $&closest_row bit $&closest_column"

* check the words at the end
* The written word may hold either data, so it counts as kept with every node near a rail.
let words_kept = 0
set values = ""
let row = 0
while row lt 16
  set r = "$&row"
  let kept = 1
  let value = 0
  let weight = 1
  let column = 0
  while column lt 16
    set c = "$&column"
    let level = xdut.xcore.xarray.xcol{$c}.xcell{$r}_q[last]
    let level_b = xdut.xcore.xarray.xcol{$c}.xcell{$r}_qb[last]
    let bit = level gt half
    let value = value + bit * weight
    if (level_b gt half) eq bit
      let kept = 0
    end
    if row eq 5
      if (level gt margin) & (level lt vsup - margin)
        let kept = 0
      end
      if (level_b gt margin) & (level_b lt vsup - margin)
        let kept = 0
      end
    else
      if bit ne initial[row]
        let kept = 0
      end
    end
    let weight = 2 * weight
    let column = column + 1
  end
  set hex = ""
  let shift = 4096
  while shift ge 1
    let nibble = floor(value / shift) - 16 * floor(value / shift / 16)
    let index = nibble + 1
    set hex = {$hex}$digits[$&index]
    let shift = shift / 16
  end
  if kept eq 1
    let words_kept = words_kept + 1
  else
    echo "reset: word $r lost: $hex"
  end
  set values = "$values $r:$hex"
  let row = row + 1
end
echo "reset: words at the end (row:data):$values"

if failures gt 0
  echo "reset: error: $&failures checks failed"
  quit 1
end
let wl_peak_mv = glitch * 1e3
echo "words_kept = $&words_kept"
echo "wl_peak_mv = $&wl_peak_mv"
.endc
.end
