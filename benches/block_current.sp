block current: ctrl and the delay line gate by gate, alternating writes and reads at 100 MHz
.include $ROOT/trim/codes.sp
.include $ROOT/build/split/ctrl.spice
.include $ROOT/build/split/delay_line.spice
.csparam vsup = {vdd}
.option method=gear reltol=1e-4
* the delay chain fails gmin stepping when cold: seed its input high
.nodeset v(dl_b)={vdd}

* supplies: the bench's drivers, each block, the column loads
Vdd vdd 0 {vdd}
Vctrl vdd_ctrl 0 {vdd}
Vdelay vdd_delay 0 {vdd}
Vdecoder vdd_decoder 0 {vdd}
Vcolumns vdd_columns 0 {vdd}

* Cycle k writes in even k and reads in odd k; ACC rises at 10k + 1 ns for 5 ns. Address,
* RD and WR change 0.3 ns before each rise; cycles 2k and 2k+1 use word k.
Vacc acc_s 0 pulse(0 {vdd} 1n 50p 50p 4.95n 10n)
Vwr wr_s 0 pulse(0 {vdd} 0.7n 50p 50p 9.95n 20n)
Vrd rd_s 0 pulse({vdd} 0 0.7n 50p 50p 9.95n 20n)
Vaq0 aq0_s 0 pulse(0 {vdd} 20.7n 50p 50p 19.95n 40n)
Vaq1 aq1_s 0 pulse(0 {vdd} 40.7n 50p 50p 39.95n 80n)
Vaq2 aq2_s 0 pulse(0 {vdd} 80.7n 50p 50p 79.95n 160n)
Vaq3 aq3_s 0 pulse(0 {vdd} 160.7n 50p 50p 159.95n 320n)
Vdata data 0 pulse(0 {vdd} 20.7n 50p 50p 19.95n 40n)
Vtrim0 trim0 0 {vdd * trim_bit0}
Vtrim1 trim1 0 {vdd * trim_bit1}
Vtrim2 trim2 0 {vdd * trim_bit2}

* input buffers
Xbacc acc acc_s vdd 0 sg13g2_buf_2
Xbrd rd rd_s vdd 0 sg13g2_buf_2
Xbwr wr wr_s vdd 0 sg13g2_buf_2
Xbaq0 aq0 aq0_s vdd 0 sg13g2_buf_2
Xbaq1 aq1 aq1_s vdd 0 sg13g2_buf_2
Xbaq2 aq2 aq2_s vdd 0 sg13g2_buf_2
Xbaq3 aq3 aq3_s vdd 0 sg13g2_buf_2

* blocks, each gate of ctrl and of the delay line on a source of its own
Xctrl acc rd wr sae vdd pch_b wlen wden dl_b vdd_ctrl 0 ctrl_apart
Xdelay dl_b trim0 trim1 trim2 sae vdd_delay 0 delay_line_apart
Xdecoder aq0 aq1 aq2 aq3 wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ vdd_decoder 0 row_decoder

* column periphery as loads, bit lines held at the supply
.subckt column_periphery pch_b wden sae data vdd vss
Xprecharge pch_b vdd vdd vdd precharge_eq
Xwrite wden data vdd vdd vdd vss write_driver
Xsense sae vdd vdd q vdd vss sense_amp
.ends
XP0 pch_b wden sae data vdd_columns 0 column_periphery
XP1 pch_b wden sae data vdd_columns 0 column_periphery
XP2 pch_b wden sae data vdd_columns 0 column_periphery
XP3 pch_b wden sae data vdd_columns 0 column_periphery
XP4 pch_b wden sae data vdd_columns 0 column_periphery
XP5 pch_b wden sae data vdd_columns 0 column_periphery
XP6 pch_b wden sae data vdd_columns 0 column_periphery
XP7 pch_b wden sae data vdd_columns 0 column_periphery
XP8 pch_b wden sae data vdd_columns 0 column_periphery
XP9 pch_b wden sae data vdd_columns 0 column_periphery
XP10 pch_b wden sae data vdd_columns 0 column_periphery
XP11 pch_b wden sae data vdd_columns 0 column_periphery
XP12 pch_b wden sae data vdd_columns 0 column_periphery
XP13 pch_b wden sae data vdd_columns 0 column_periphery
XP14 pch_b wden sae data vdd_columns 0 column_periphery
XP15 pch_b wden sae data vdd_columns 0 column_periphery

* word lines: 32 access gates and 80 um each
.subckt word_line_load wl vdd vss
XM0 vss wl vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=16
XM1 vdd wl vdd vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=16
XCw wl vss cparasitic C=13.6f
.ends
XL0 wl0 vdd_columns 0 word_line_load
XL1 wl1 vdd_columns 0 word_line_load
XL2 wl2 vdd_columns 0 word_line_load
XL3 wl3 vdd_columns 0 word_line_load
XL4 wl4 vdd_columns 0 word_line_load
XL5 wl5 vdd_columns 0 word_line_load
XL6 wl6 vdd_columns 0 word_line_load
XL7 wl7 vdd_columns 0 word_line_load
XL8 wl8 vdd_columns 0 word_line_load
XL9 wl9 vdd_columns 0 word_line_load
XL10 wl10 vdd_columns 0 word_line_load
XL11 wl11 vdd_columns 0 word_line_load
XL12 wl12 vdd_columns 0 word_line_load
XL13 wl13 vdd_columns 0 word_line_load
XL14 wl14 vdd_columns 0 word_line_load
XL15 wl15 vdd_columns 0 word_line_load

* control wires, 80 um across the columns; WLEN 40 um along the decoder
XCpch pch_b 0 cparasitic C=13.6f
XCwden wden 0 cparasitic C=13.6f
XCsae sae 0 cparasitic C=13.6f
XCwlen wlen 0 cparasitic C=6.8f

.control
save acc sae pch_b wlen wden dl_b i(vctrl) i(vdelay) i(vdecoder)
foreach g $ctrl_groups
  save i(v.xctrl.v{$g})
end
foreach g $delay_line_groups
  save i(v.xdelay.v{$g})
end
tran 20p 122n

* ten cycles, five writes and five reads, after two of warm-up
let period = 10n
let ctrl_sum = 0
echo "block_current: ctrl, gate by gate (output net, uA, fF charged a cycle)"
foreach g $ctrl_groups
  meas tran i_gate avg i(v.xctrl.v{$g}) from=21n to=121n > /dev/null
  let i_ua = -i_gate * 1e6
  let c_ff = i_ua * 1e-6 * period / vsup * 1e15
  let ctrl_sum = ctrl_sum + i_ua
  echo "ctrl $g $&i_ua $&c_ff"
end
meas tran i_rest avg i(vctrl) from=21n to=121n > /dev/null
let ctrl_rest_ua = -i_rest * 1e6
let ctrl_ua = ctrl_sum + ctrl_rest_ua
echo "ctrl_rest_ua = $&ctrl_rest_ua"
echo "ctrl_ua = $&ctrl_ua"

let delay_sum = 0
echo "block_current: delay_line, gate by gate (output net, uA, fF charged a cycle)"
foreach g $delay_line_groups
  meas tran i_gate avg i(v.xdelay.v{$g}) from=21n to=121n > /dev/null
  let i_ua = -i_gate * 1e6
  let c_ff = i_ua * 1e-6 * period / vsup * 1e15
  let delay_sum = delay_sum + i_ua
  echo "delay_line $g $&i_ua $&c_ff"
end
meas tran i_rest avg i(vdelay) from=21n to=121n > /dev/null
let delay_rest_ua = -i_rest * 1e6
let delay_ua = delay_sum + delay_rest_ua
echo "delay_rest_ua = $&delay_rest_ua"
echo "delay_ua = $&delay_ua"

meas tran i_dec avg i(vdecoder) from=21n to=121n > /dev/null
let decoder_ua = -i_dec * 1e6
echo "decoder_ua = $&decoder_ua"
.endc
.end
