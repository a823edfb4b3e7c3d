model column: bit-line split of the extracted column at two sense-enable delays
* The model bench runs this deck with the extracted column's wiring as parameters:
* c_wl, c_sae (fF on one column's nets). The word line comes from the row decoder and
* SAE from the delay line at code 7, each loaded as in the macro, so their edges are the
* macro's; the two delays are set by when DL_B starts against WLEN.

* DL_B against WLEN in ns, two delays about 50 ps apart at SAE
.param lead_early=0.11
.param lead_late=0.16
.csparam vsup={vdd}

* supply
VDD vdd 0 {vdd}
VDDM vddm 0 {vdd}

* One access every 10 ns from 5 ns: write 0 to cell 0, write 1 to cell 15, read cell 15
* (late SAE), then read cells 0 and 15 with the early delay and again with the late one.
Vpch pch_src 0 pwl(0 0 5n 0 5.05n {vdd} 9n {vdd} 9.05n 0 15n 0 15.05n {vdd} 19n {vdd}
+ 19.05n 0 25n 0 25.05n {vdd} 29n {vdd} 29.05n 0 35n 0 35.05n {vdd} 39n {vdd} 39.05n 0
+ 45n 0 45.05n {vdd} 49n {vdd} 49.05n 0 55n 0 55.05n {vdd} 59n {vdd} 59.05n 0 65n 0
+ 65.05n {vdd} 69n {vdd} 69.05n 0)
Vwlen wlen_src 0 pwl(0 0 5.2n 0 5.25n {vdd} 7.5n {vdd} 7.55n 0 15.2n 0 15.25n {vdd}
+ 17.5n {vdd} 17.55n 0 25.2n 0 25.25n {vdd} 27.5n {vdd} 27.55n 0 35.2n 0 35.25n {vdd}
+ 37.5n {vdd} 37.55n 0 45.2n 0 45.25n {vdd} 47.5n {vdd} 47.55n 0 55.2n 0 55.25n {vdd}
+ 57.5n {vdd} 57.55n 0 65.2n 0 65.25n {vdd} 67.5n {vdd} 67.55n 0)
Vwden wden_src 0 pwl(0 0 5.4n 0 5.45n {vdd} 7.4n {vdd} 7.45n 0 15.4n 0 15.45n {vdd}
+ 17.4n {vdd} 17.45n 0)
Vdl dl_src 0 pwl(0 {vdd} {25.2e-9 + 0.3*1e-9} {vdd} {25.25e-9 + 0.3*1e-9} 0 27.5n 0
+ 27.55n {vdd} {35.2e-9 + lead_early*1e-9} {vdd} {35.25e-9 + lead_early*1e-9} 0 37.5n 0
+ 37.55n {vdd} {45.2e-9 + lead_early*1e-9} {vdd} {45.25e-9 + lead_early*1e-9} 0 47.5n 0
+ 47.55n {vdd} {55.2e-9 + lead_late*1e-9} {vdd} {55.25e-9 + lead_late*1e-9} 0 57.5n 0
+ 57.55n {vdd} {65.2e-9 + lead_late*1e-9} {vdd} {65.25e-9 + lead_late*1e-9} 0 67.5n 0
+ 67.55n {vdd})
Va a_src 0 pwl(0 0 10n 0 10.05n {vdd} 30n {vdd} 30.05n 0 40n 0 40.05n {vdd} 50n {vdd}
+ 50.05n 0 60n 0 60.05n {vdd})
VD d_src 0 pwl(0 0 10n 0 10.05n {vdd})

* kit buffers drive the column's inputs and the blocks that feed it
XBPCH pch_b pch_src vdd 0 sg13g2_buf_2
XBWLEN wlen wlen_src vdd 0 sg13g2_buf_2
XBWDEN wden wden_src vdd 0 sg13g2_buf_2
XBDL dl_b dl_src vdd 0 sg13g2_buf_2
XBA0 a0 a_src vdd 0 sg13g2_buf_2
XBA1 a1 a_src vdd 0 sg13g2_buf_2
XBA2 a2 a_src vdd 0 sg13g2_buf_2
XBA3 a3 a_src vdd 0 sg13g2_buf_2
XBD d d_src vdd 0 sg13g2_buf_2

* word lines and sense enable
Xdecoder a0 a1 a2 a3 wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ vdd 0 row_decoder
Xline dl_b vdd vdd vdd sae vdd 0 delay_line

* the column
XDUT wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pch_b wden d sae q
+ vddm vddm 0 column

* the other 15 columns on WL0 (cells hold 0) and WL15 (cells hold 1)
.subckt word_line_load wl in_plain in_st vdd vss
Xplain_0 wl vdd in_plain plain vdd vss st8t_half_plain
Xplain_1 wl vdd in_plain plain vdd vss st8t_half_plain
Xplain_2 wl vdd in_plain plain vdd vss st8t_half_plain
Xplain_3 wl vdd in_plain plain vdd vss st8t_half_plain
Xplain_4 wl vdd in_plain plain vdd vss st8t_half_plain
Xplain_5 wl vdd in_plain plain vdd vss st8t_half_plain
Xplain_6 wl vdd in_plain plain vdd vss st8t_half_plain
Xplain_7 wl vdd in_plain plain vdd vss st8t_half_plain
Xplain_8 wl vdd in_plain plain vdd vss st8t_half_plain
Xplain_9 wl vdd in_plain plain vdd vss st8t_half_plain
Xplain_10 wl vdd in_plain plain vdd vss st8t_half_plain
Xplain_11 wl vdd in_plain plain vdd vss st8t_half_plain
Xplain_12 wl vdd in_plain plain vdd vss st8t_half_plain
Xplain_13 wl vdd in_plain plain vdd vss st8t_half_plain
Xplain_14 wl vdd in_plain plain vdd vss st8t_half_plain
Xst_0 wl vdd in_st st vdd vss st8t_half_st
Xst_1 wl vdd in_st st vdd vss st8t_half_st
Xst_2 wl vdd in_st st vdd vss st8t_half_st
Xst_3 wl vdd in_st st vdd vss st8t_half_st
Xst_4 wl vdd in_st st vdd vss st8t_half_st
Xst_5 wl vdd in_st st vdd vss st8t_half_st
Xst_6 wl vdd in_st st vdd vss st8t_half_st
Xst_7 wl vdd in_st st vdd vss st8t_half_st
Xst_8 wl vdd in_st st vdd vss st8t_half_st
Xst_9 wl vdd in_st st vdd vss st8t_half_st
Xst_10 wl vdd in_st st vdd vss st8t_half_st
Xst_11 wl vdd in_st st vdd vss st8t_half_st
Xst_12 wl vdd in_st st vdd vss st8t_half_st
Xst_13 wl vdd in_st st vdd vss st8t_half_st
Xst_14 wl vdd in_st st vdd vss st8t_half_st
.ends
XLWL0 wl0 vdd 0 vdd 0 word_line_load
XLWL15 wl15 0 vdd vdd 0 word_line_load
Cwl0 wl0 0 {15 * c_wl * 1e-15}
Cwl15 wl15 0 {15 * c_wl * 1e-15}

* the other 15 columns on SAE
Csae sae 0 {15 * c_sae * 1e-15}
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

* output load: 20 fF of wire and one sg13g2_inv_1
XCQ q 0 cparasitic C=20f
XIQ qn q vdd 0 sg13g2_inv_1

* step bound over the timed reads
* A sine across a capacitor holds the step near 2 ps from the precharge's release to past SAE,
* without breakpoints, and the step grows to 250 ps elsewhere. Each window starts on a
* breakpoint, where the step is already small, and lasts a whole number of periods, so that its
* second sine cancels the first (records/model_convergence.md).
Vwindow_35 window_35 0 sin(0 1 50g 35n)
Vclose_35 close_35 window_35 sin(0 -1 50g 35.7n)
Vwindow_45 window_45 close_35 sin(0 1 50g 45n)
Vclose_45 close_45 window_45 sin(0 -1 50g 45.7n)
Vwindow_55 window_55 close_45 sin(0 1 50g 55n)
Vclose_55 close_55 window_55 sin(0 -1 50g 55.7n)
Vwindow_65 window_65 close_55 sin(0 1 50g 65n)
Vclose_65 close_65 window_65 sin(0 -1 50g 65.7n)
Cwindow close_65 0 1p

* read_path's solver settings
.option method=gear reltol=1e-3 klu rshunt=1e12
.nodeset v(dl_b)={vdd}

.control
save q wl0 wl15 sae xdut.bl xdut.blb
tran 10p 72n 0 250p
let last = length(time) - 1
if time[last] lt 71.9n
  echo "model_column: error: the transient stopped early"
  quit 1
end
let half = vsup / 2

* gap from the word line to SAE and the split at SAE, signed toward the stored value;
* each delay keeps the read with the smaller split
foreach first 35 55
  set delay = early
  if $first = 55
    set delay = late
  end
  let split = 10
  let gap = 0
  foreach row 0 15
    let start = $first * 1e-9
    if $row = 15
      let start = start + 10n
    end
    let t_wl = -1
    let t_sae = -1
    meas tran t_wl when v(wl$row)=$&half rise=1 td=$&start > /dev/null
    meas tran t_sae when v(sae)=$&half rise=1 td=$&start > /dev/null
    if t_wl lt 0 | t_sae lt 0 | t_sae gt start + 5n
      echo "model_column: error: no word line or SAE in the $delay read of row $row"
      quit 1
    end
    meas tran bl find v(xdut.bl) at=$&t_sae > /dev/null
    meas tran blb find v(xdut.blb) at=$&t_sae > /dev/null
    let difference = blb - bl
    if $row = 15
      let difference = bl - blb
    end
    * Q must follow the stored value 2 ns after SAE
    let t_sample = t_sae + 2n
    meas tran level find v(q) at=$&t_sample > /dev/null
    if $row = 0
      if level gt half
        echo "model_column: error: the $delay read of row 0 gave 1"
        quit 1
      end
    else
      if level lt half
        echo "model_column: error: the $delay read of row 15 gave 0"
        quit 1
      end
    end
    if difference lt split
      let split = difference
      let gap = t_sae - t_wl
    end
  end
  let gap_ns = gap * 1e9
  let split_mv = split * 1e3
  echo "gap_$delay = $&gap_ns"
  echo "split_$delay = $&split_mv"
end
.endc
.end
