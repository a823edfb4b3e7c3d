model periphery: sequencer, ctrl, row decoder and delay line timing for the model
* The model bench runs this deck with the extracted column's wiring as parameters:
* c_wl, c_sae, c_pch, c_wden (fF on one column's nets).

.csparam vsup={vdd}

* supply
Vdd vdd 0 {vdd}

* pins: read W15 at 5 ns, which sets the sequencer's state as read_path does, then the timed
* reads of W0 at 15 ns and W15 at 25 ns with code 0, and of W0 at 35 ns with code 7.
* At code 7 SAE ends the word line before it rises, so the word line is timed at code 0.
* The address changes at the clock's falling edge, TRIM in the middle of a low phase.
Vclk clk_src 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
Vrst rst_src 0 pwl(0 0 2n 0 2.05n {vdd})
Ven en_src 0 {vdd}
Vwe we_src 0 0
Va a_src 0 pwl(0 {vdd} 10n {vdd} 10.05n 0 20n 0 20.05n {vdd} 30n {vdd} 30.05n 0)
Vd d_src 0 {vdd}
Vtrim0 trim0_src 0 pwl(0 0 32.5n 0 32.55n {vdd})
Vtrim1 trim1_src 0 pwl(0 0 32.5n 0 32.55n {vdd})
Vtrim2 trim2_src 0 pwl(0 0 32.5n 0 32.55n {vdd})

* pin drivers
Xbclk clk clk_src vdd 0 sg13g2_buf_2
Xbrst rst_n rst_src vdd 0 sg13g2_buf_2
Xben en en_src vdd 0 sg13g2_buf_2
Xbwe we we_src vdd 0 sg13g2_buf_2
Xba0 a0 a_src vdd 0 sg13g2_buf_2
Xba1 a1 a_src vdd 0 sg13g2_buf_2
Xba2 a2 a_src vdd 0 sg13g2_buf_2
Xba3 a3 a_src vdd 0 sg13g2_buf_2
Xbd0 d0 d_src vdd 0 sg13g2_buf_2
Xbd1 d1 d_src vdd 0 sg13g2_buf_2
Xbd2 d2 d_src vdd 0 sg13g2_buf_2
Xbd3 d3 d_src vdd 0 sg13g2_buf_2
Xbd4 d4 d_src vdd 0 sg13g2_buf_2
Xbd5 d5 d_src vdd 0 sg13g2_buf_2
Xbd6 d6 d_src vdd 0 sg13g2_buf_2
Xbd7 d7 d_src vdd 0 sg13g2_buf_2
Xbd8 d8 d_src vdd 0 sg13g2_buf_2
Xbd9 d9 d_src vdd 0 sg13g2_buf_2
Xbd10 d10 d_src vdd 0 sg13g2_buf_2
Xbd11 d11 d_src vdd 0 sg13g2_buf_2
Xbd12 d12 d_src vdd 0 sg13g2_buf_2
Xbd13 d13 d_src vdd 0 sg13g2_buf_2
Xbd14 d14 d_src vdd 0 sg13g2_buf_2
Xbd15 d15 d_src vdd 0 sg13g2_buf_2
Xbtrim0 trim0 trim0_src vdd 0 sg13g2_buf_2
Xbtrim1 trim1 trim1_src vdd 0 sg13g2_buf_2
Xbtrim2 trim2 trim2_src vdd 0 sg13g2_buf_2

* blocks under test
.include $ROOT/build/seq/seq.sp
Xseq clk rst_n en we a0 a1 a2 a3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ acc rd wr aq0 aq1 aq2 aq3
+ dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 dq8 dq9 dq10 dq11 dq12 dq13 dq14 dq15 vdd 0 seq
Xctrl acc rd wr sae vdd pch_b wlen wden dl_b vdd 0 ctrl
Xdecoder aq0 aq1 aq2 aq3 wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ vdd 0 row_decoder
Xline dl_b trim0 trim1 trim2 sae vdd 0 delay_line

* The 16 columns as the periphery sees them: the leaves on their control nets and their
* extracted wiring. The columns hold the same data, so their leaves share nets, one
* instance a column; each DQ bit drives its own write driver. Only WL0 and WL15 switch in this
* sequence, so only they carry cells. Bit lines are held at the supply.
Xprecharge_0 pch_b vdd vdd vdd precharge_eq
Xprecharge_1 pch_b vdd vdd vdd precharge_eq
Xprecharge_2 pch_b vdd vdd vdd precharge_eq
Xprecharge_3 pch_b vdd vdd vdd precharge_eq
Xprecharge_4 pch_b vdd vdd vdd precharge_eq
Xprecharge_5 pch_b vdd vdd vdd precharge_eq
Xprecharge_6 pch_b vdd vdd vdd precharge_eq
Xprecharge_7 pch_b vdd vdd vdd precharge_eq
Xprecharge_8 pch_b vdd vdd vdd precharge_eq
Xprecharge_9 pch_b vdd vdd vdd precharge_eq
Xprecharge_10 pch_b vdd vdd vdd precharge_eq
Xprecharge_11 pch_b vdd vdd vdd precharge_eq
Xprecharge_12 pch_b vdd vdd vdd precharge_eq
Xprecharge_13 pch_b vdd vdd vdd precharge_eq
Xprecharge_14 pch_b vdd vdd vdd precharge_eq
Xprecharge_15 pch_b vdd vdd vdd precharge_eq
Xsense_0 sae vdd vdd q vdd 0 sense_amp
Xsense_1 sae vdd vdd q vdd 0 sense_amp
Xsense_2 sae vdd vdd q vdd 0 sense_amp
Xsense_3 sae vdd vdd q vdd 0 sense_amp
Xsense_4 sae vdd vdd q vdd 0 sense_amp
Xsense_5 sae vdd vdd q vdd 0 sense_amp
Xsense_6 sae vdd vdd q vdd 0 sense_amp
Xsense_7 sae vdd vdd q vdd 0 sense_amp
Xsense_8 sae vdd vdd q vdd 0 sense_amp
Xsense_9 sae vdd vdd q vdd 0 sense_amp
Xsense_10 sae vdd vdd q vdd 0 sense_amp
Xsense_11 sae vdd vdd q vdd 0 sense_amp
Xsense_12 sae vdd vdd q vdd 0 sense_amp
Xsense_13 sae vdd vdd q vdd 0 sense_amp
Xsense_14 sae vdd vdd q vdd 0 sense_amp
Xsense_15 sae vdd vdd q vdd 0 sense_amp
Xplain0_0 wl0 vdd vdd q0 vdd 0 st8t_half_plain
Xplain0_1 wl0 vdd vdd q0 vdd 0 st8t_half_plain
Xplain0_2 wl0 vdd vdd q0 vdd 0 st8t_half_plain
Xplain0_3 wl0 vdd vdd q0 vdd 0 st8t_half_plain
Xplain0_4 wl0 vdd vdd q0 vdd 0 st8t_half_plain
Xplain0_5 wl0 vdd vdd q0 vdd 0 st8t_half_plain
Xplain0_6 wl0 vdd vdd q0 vdd 0 st8t_half_plain
Xplain0_7 wl0 vdd vdd q0 vdd 0 st8t_half_plain
Xplain0_8 wl0 vdd vdd q0 vdd 0 st8t_half_plain
Xplain0_9 wl0 vdd vdd q0 vdd 0 st8t_half_plain
Xplain0_10 wl0 vdd vdd q0 vdd 0 st8t_half_plain
Xplain0_11 wl0 vdd vdd q0 vdd 0 st8t_half_plain
Xplain0_12 wl0 vdd vdd q0 vdd 0 st8t_half_plain
Xplain0_13 wl0 vdd vdd q0 vdd 0 st8t_half_plain
Xplain0_14 wl0 vdd vdd q0 vdd 0 st8t_half_plain
Xplain0_15 wl0 vdd vdd q0 vdd 0 st8t_half_plain
Xst0_0 wl0 vdd 0 qb0 vdd 0 st8t_half_st
Xst0_1 wl0 vdd 0 qb0 vdd 0 st8t_half_st
Xst0_2 wl0 vdd 0 qb0 vdd 0 st8t_half_st
Xst0_3 wl0 vdd 0 qb0 vdd 0 st8t_half_st
Xst0_4 wl0 vdd 0 qb0 vdd 0 st8t_half_st
Xst0_5 wl0 vdd 0 qb0 vdd 0 st8t_half_st
Xst0_6 wl0 vdd 0 qb0 vdd 0 st8t_half_st
Xst0_7 wl0 vdd 0 qb0 vdd 0 st8t_half_st
Xst0_8 wl0 vdd 0 qb0 vdd 0 st8t_half_st
Xst0_9 wl0 vdd 0 qb0 vdd 0 st8t_half_st
Xst0_10 wl0 vdd 0 qb0 vdd 0 st8t_half_st
Xst0_11 wl0 vdd 0 qb0 vdd 0 st8t_half_st
Xst0_12 wl0 vdd 0 qb0 vdd 0 st8t_half_st
Xst0_13 wl0 vdd 0 qb0 vdd 0 st8t_half_st
Xst0_14 wl0 vdd 0 qb0 vdd 0 st8t_half_st
Xst0_15 wl0 vdd 0 qb0 vdd 0 st8t_half_st
Xplain15_0 wl15 vdd 0 q15 vdd 0 st8t_half_plain
Xplain15_1 wl15 vdd 0 q15 vdd 0 st8t_half_plain
Xplain15_2 wl15 vdd 0 q15 vdd 0 st8t_half_plain
Xplain15_3 wl15 vdd 0 q15 vdd 0 st8t_half_plain
Xplain15_4 wl15 vdd 0 q15 vdd 0 st8t_half_plain
Xplain15_5 wl15 vdd 0 q15 vdd 0 st8t_half_plain
Xplain15_6 wl15 vdd 0 q15 vdd 0 st8t_half_plain
Xplain15_7 wl15 vdd 0 q15 vdd 0 st8t_half_plain
Xplain15_8 wl15 vdd 0 q15 vdd 0 st8t_half_plain
Xplain15_9 wl15 vdd 0 q15 vdd 0 st8t_half_plain
Xplain15_10 wl15 vdd 0 q15 vdd 0 st8t_half_plain
Xplain15_11 wl15 vdd 0 q15 vdd 0 st8t_half_plain
Xplain15_12 wl15 vdd 0 q15 vdd 0 st8t_half_plain
Xplain15_13 wl15 vdd 0 q15 vdd 0 st8t_half_plain
Xplain15_14 wl15 vdd 0 q15 vdd 0 st8t_half_plain
Xplain15_15 wl15 vdd 0 q15 vdd 0 st8t_half_plain
Xst15_0 wl15 vdd vdd qb15 vdd 0 st8t_half_st
Xst15_1 wl15 vdd vdd qb15 vdd 0 st8t_half_st
Xst15_2 wl15 vdd vdd qb15 vdd 0 st8t_half_st
Xst15_3 wl15 vdd vdd qb15 vdd 0 st8t_half_st
Xst15_4 wl15 vdd vdd qb15 vdd 0 st8t_half_st
Xst15_5 wl15 vdd vdd qb15 vdd 0 st8t_half_st
Xst15_6 wl15 vdd vdd qb15 vdd 0 st8t_half_st
Xst15_7 wl15 vdd vdd qb15 vdd 0 st8t_half_st
Xst15_8 wl15 vdd vdd qb15 vdd 0 st8t_half_st
Xst15_9 wl15 vdd vdd qb15 vdd 0 st8t_half_st
Xst15_10 wl15 vdd vdd qb15 vdd 0 st8t_half_st
Xst15_11 wl15 vdd vdd qb15 vdd 0 st8t_half_st
Xst15_12 wl15 vdd vdd qb15 vdd 0 st8t_half_st
Xst15_13 wl15 vdd vdd qb15 vdd 0 st8t_half_st
Xst15_14 wl15 vdd vdd qb15 vdd 0 st8t_half_st
Xst15_15 wl15 vdd vdd qb15 vdd 0 st8t_half_st
Cwl0 wl0 0 {16 * c_wl * 1e-15}
Cwl15 wl15 0 {16 * c_wl * 1e-15}
Csae sae 0 {16 * c_sae * 1e-15}
Cpch pch_b 0 {16 * c_pch * 1e-15}
Cwden wden 0 {16 * c_wden * 1e-15}
Xwrite0 wden dq0 vdd vdd vdd 0 write_driver
Xwrite1 wden dq1 vdd vdd vdd 0 write_driver
Xwrite2 wden dq2 vdd vdd vdd 0 write_driver
Xwrite3 wden dq3 vdd vdd vdd 0 write_driver
Xwrite4 wden dq4 vdd vdd vdd 0 write_driver
Xwrite5 wden dq5 vdd vdd vdd 0 write_driver
Xwrite6 wden dq6 vdd vdd vdd 0 write_driver
Xwrite7 wden dq7 vdd vdd vdd 0 write_driver
Xwrite8 wden dq8 vdd vdd vdd 0 write_driver
Xwrite9 wden dq9 vdd vdd vdd 0 write_driver
Xwrite10 wden dq10 vdd vdd vdd 0 write_driver
Xwrite11 wden dq11 vdd vdd vdd 0 write_driver
Xwrite12 wden dq12 vdd vdd vdd 0 write_driver
Xwrite13 wden dq13 vdd vdd vdd 0 write_driver
Xwrite14 wden dq14 vdd vdd vdd 0 write_driver
Xwrite15 wden dq15 vdd vdd vdd 0 write_driver

* step bound over the timed reads
* A sine across a capacitor holds the step near 4 ps from the clock's rising corner to past
* the timed edge, without breakpoints, and the step grows to 250 ps elsewhere. Each window starts
* on a breakpoint, where the step is already small, and lasts a whole number of periods, so that
* its second sine cancels the first (records/model_convergence.md).
* Every timed edge must fall inside its window, which the control section checks.
.param window=1.32e-9
.csparam window={window}
Vwindow_15 window_15 0 sin(0 1 25g 15n)
Vclose_15 close_15 window_15 sin(0 -1 25g {15e-9 + window})
Vwindow_25 window_25 close_15 sin(0 1 25g 25n)
Vclose_25 close_25 window_25 sin(0 -1 25g {25e-9 + window})
Vwindow_35 window_35 close_25 sin(0 1 25g 35n)
Vclose_35 close_35 window_35 sin(0 -1 25g {35e-9 + window})
Cwindow close_35 0 1p

* read_path's solver settings
.option method=gear reltol=1e-3 klu rshunt=1e12
* the delay chain fails gmin stepping when cold: seed its input high
.nodeset v(dl_b)={vdd}

.control
save clk acc wlen wl0 wl15 sae
let half = vsup / 2
tran 5p 42n 0 250p
let last = length(time) - 1
if time[last] lt 41.9n
  echo "model_periphery: error: the transient stopped early"
  quit 1
end

* the timed reads: W0 at 15 ns, W15 at 25 ns, W0 at 35 ns
foreach read 15 25 35
  let from = $read * 1e-9
  set line = wl0
  set code = 0
  if $read = 25
    set line = wl15
  end
  if $read = 35
    set code = 7
  end
  let t_clk = -1
  let t_acc = -1
  let t_wlen = -1
  let t_end = -1
  meas tran t_clk when v(clk)=$&half rise=1 td=$&from > /dev/null
  meas tran t_acc when v(acc)=$&half rise=1 td=$&from > /dev/null
  meas tran t_wlen when v(wlen)=$&half rise=1 td=$&from > /dev/null
  if $code = 0
    set last_edge = wlen_wl
    meas tran t_end when v($line)=$&half rise=1 td=$&from > /dev/null
  else
    set last_edge = wlen_sae
    meas tran t_end when v(sae)=$&half rise=1 td=$&from > /dev/null
  end
  if t_clk lt 0 | t_acc lt t_clk | t_wlen lt t_acc | t_end lt t_wlen
    echo "model_periphery: error: an edge is missing in the read at $read ns, code $code"
    quit 1
  end
  if t_end gt from + window
    echo "model_periphery: error: the read at $read ns ends after its fine-step window"
    quit 1
  end
  let value = (t_acc - t_clk) * 1e9
  echo "clk_acc_{$code}_{$read} = $&value"
  let value = (t_wlen - t_acc) * 1e9
  echo "acc_wlen_{$code}_{$read} = $&value"
  let value = (t_end - t_wlen) * 1e9
  echo "{$last_edge}_{$code}_{$read} = $&value"
end
.endc
.end
