periph timing: ctrl, row decoder and delay line through four accesses at 100 MHz

* trim code, 7 fastest, 0 slowest
.param code=0
.param trim0bit={code-2*floor(code/2)}
.param trim1bit={floor(code/2)-2*floor(code/4)}
.param trim2bit={floor(code/4)}
.csparam vsup={vdd}
.option method=gear reltol=1e-4
* the delay chain fails gmin stepping when cold: seed its input high
.nodeset v(dl_b)={vdd}

* supply
Vdd vdd 0 {vdd}

* cycles: ACC rises at 1, 11, 21, 31 ns and falls 5 ns later;
* address, RD and WR change 0.3 ns before each rise.
* read word 15, read word 0, write word 5, read word 10
Vacc acc_s 0 pwl(0 0 1n 0 1.05n {vdd} 6n {vdd} 6.05n 0 11n 0 11.05n {vdd} 16n {vdd} 16.05n 0
+ 21n 0 21.05n {vdd} 26n {vdd} 26.05n 0 31n 0 31.05n {vdd} 36n {vdd} 36.05n 0)
Vaq0 aq0_s 0 pwl(0 0 0.7n 0 0.75n {vdd} 10.7n {vdd} 10.75n 0 20.7n 0 20.75n {vdd} 30.7n {vdd} 30.75n 0)
Vaq1 aq1_s 0 pwl(0 0 0.7n 0 0.75n {vdd} 10.7n {vdd} 10.75n 0 30.7n 0 30.75n {vdd})
Vaq2 aq2_s 0 pwl(0 0 0.7n 0 0.75n {vdd} 10.7n {vdd} 10.75n 0 20.7n 0 20.75n {vdd} 30.7n {vdd} 30.75n 0)
Vaq3 aq3_s 0 pwl(0 0 0.7n 0 0.75n {vdd} 10.7n {vdd} 10.75n 0 30.7n 0 30.75n {vdd})
Vrd rd_s 0 pwl(0 0 0.7n 0 0.75n {vdd} 20.7n {vdd} 20.75n 0 30.7n 0 30.75n {vdd})
Vwr wr_s 0 pwl(0 0 20.7n 0 20.75n {vdd} 30.7n {vdd} 30.75n 0)
Vtrim0 trim0_s 0 pwl(0 {vdd*trim0bit} 40n {vdd*trim0bit})
Vtrim1 trim1_s 0 pwl(0 {vdd*trim1bit} 40n {vdd*trim1bit})
Vtrim2 trim2_s 0 pwl(0 {vdd*trim2bit} 40n {vdd*trim2bit})

* input buffers
Xbacc acc acc_s vdd 0 sg13g2_buf_2
Xbaq0 aq0 aq0_s vdd 0 sg13g2_buf_2
Xbaq1 aq1 aq1_s vdd 0 sg13g2_buf_2
Xbaq2 aq2 aq2_s vdd 0 sg13g2_buf_2
Xbaq3 aq3 aq3_s vdd 0 sg13g2_buf_2
Xbrd rd rd_s vdd 0 sg13g2_buf_2
Xbwr wr wr_s vdd 0 sg13g2_buf_2
Xbtrim0 trim0 trim0_s vdd 0 sg13g2_buf_2
Xbtrim1 trim1 trim1_s vdd 0 sg13g2_buf_2
Xbtrim2 trim2 trim2_s vdd 0 sg13g2_buf_2

* blocks under test
Xctrl acc rd wr sae vdd pch_b wlen wden dl_b vdd 0 ctrl
Xdec aq0 aq1 aq2 aq3 wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd 0 row_decoder
Xdl dl_b trim0 trim1 trim2 sae vdd 0 delay_line

* word-line load: 32 access gates, half over a node at 0, half at 1; 80 um of wire
.subckt word_line_load wl vdd vss
XM0 vss wl vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM1 vss wl vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM2 vss wl vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM3 vss wl vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM4 vss wl vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM5 vss wl vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM6 vss wl vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM7 vss wl vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM8 vss wl vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM9 vss wl vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM10 vss wl vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM11 vss wl vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM12 vss wl vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM13 vss wl vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM14 vss wl vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM15 vss wl vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM16 vdd wl vdd vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM17 vdd wl vdd vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM18 vdd wl vdd vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM19 vdd wl vdd vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM20 vdd wl vdd vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM21 vdd wl vdd vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM22 vdd wl vdd vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM23 vdd wl vdd vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM24 vdd wl vdd vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM25 vdd wl vdd vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM26 vdd wl vdd vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM27 vdd wl vdd vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM28 vdd wl vdd vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM29 vdd wl vdd vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM30 vdd wl vdd vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM31 vdd wl vdd vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XCw wl vss cparasitic C=13.6f
.ends
XLwl0 wl0 vdd 0 word_line_load
XLwl1 wl1 vdd 0 word_line_load
XLwl2 wl2 vdd 0 word_line_load
XLwl3 wl3 vdd 0 word_line_load
XLwl4 wl4 vdd 0 word_line_load
XLwl5 wl5 vdd 0 word_line_load
XLwl6 wl6 vdd 0 word_line_load
XLwl7 wl7 vdd 0 word_line_load
XLwl8 wl8 vdd 0 word_line_load
XLwl9 wl9 vdd 0 word_line_load
XLwl10 wl10 vdd 0 word_line_load
XLwl11 wl11 vdd 0 word_line_load
XLwl12 wl12 vdd 0 word_line_load
XLwl13 wl13 vdd 0 word_line_load
XLwl14 wl14 vdd 0 word_line_load
XLwl15 wl15 vdd 0 word_line_load

* column periphery as loads, bit lines held at the supply
.subckt column_periphery pch_b wden sae vdd vss
Xprecharge pch_b vdd vdd vdd precharge_eq
Xwrite wden vss vdd vdd vdd vss write_driver
Xsense sae vdd vdd q vdd vss sense_amp
.ends
XLc0 pch_b wden sae vdd 0 column_periphery
XLc1 pch_b wden sae vdd 0 column_periphery
XLc2 pch_b wden sae vdd 0 column_periphery
XLc3 pch_b wden sae vdd 0 column_periphery
XLc4 pch_b wden sae vdd 0 column_periphery
XLc5 pch_b wden sae vdd 0 column_periphery
XLc6 pch_b wden sae vdd 0 column_periphery
XLc7 pch_b wden sae vdd 0 column_periphery
XLc8 pch_b wden sae vdd 0 column_periphery
XLc9 pch_b wden sae vdd 0 column_periphery
XLc10 pch_b wden sae vdd 0 column_periphery
XLc11 pch_b wden sae vdd 0 column_periphery
XLc12 pch_b wden sae vdd 0 column_periphery
XLc13 pch_b wden sae vdd 0 column_periphery
XLc14 pch_b wden sae vdd 0 column_periphery
XLc15 pch_b wden sae vdd 0 column_periphery
* 80 um runs across the columns; WLEN runs 40 um along the decoder
XCpch pch_b 0 cparasitic C=13.6f
XCwden wden 0 cparasitic C=13.6f
XCsae sae 0 cparasitic C=13.6f
XCwlen wlen 0 cparasitic C=6.8f

.control
save v(acc) v(rd) v(wr) v(pch_b) v(wlen) v(wden) v(dl_b) v(sae)
+ v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7)
+ v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15)
let vh = vsup/2
let vlow = vsup/10
let order = 1
let glitch = 0
* Code 0 times the word line and checks the order; at code 7 SAE can end the word line
* before it rises, which is the fast end of the trim, so that pass times SAE alone.
foreach pass 1 2
  if $pass = 2
    alterparam code=7
    reset
  end
  tran 10p 40n
  * sense enable of the three reads: words 15, 0, 10 in cycles 0, 1, 3
  meas tran tsae_a trig v(acc) val=$&vh rise=1 targ v(sae) val=$&vh rise=1 > /dev/null
  meas tran tsae_b trig v(acc) val=$&vh rise=2 targ v(sae) val=$&vh rise=2 > /dev/null
  meas tran tsae_c trig v(acc) val=$&vh rise=4 targ v(sae) val=$&vh rise=3 > /dev/null
  let tsae = tsae_a
  if tsae_b > tsae
    let tsae = tsae_b
  end
  if tsae_c > tsae
    let tsae = tsae_c
  end
  * figures kept as variables: vectors stay behind in each run's plot
  let tsae_ns = tsae*1e9
  if $pass = 2
    set t_sae_ns = $&tsae_ns
    break
  end
  set t_sae0_ns = $&tsae_ns
  * word line of the three reads, and its end after SAE
  meas tran twl_a trig v(acc) val=$&vh rise=1 targ v(wl15) val=$&vh rise=1 > /dev/null
  meas tran twl_b trig v(acc) val=$&vh rise=2 targ v(wl0) val=$&vh rise=1 > /dev/null
  meas tran twl_c trig v(acc) val=$&vh rise=4 targ v(wl10) val=$&vh rise=1 > /dev/null
  let twl = twl_a
  if twl_b > twl
    let twl = twl_b
  end
  if twl_c > twl
    let twl = twl_c
  end
  let twl_ns = twl*1e9
  set t_wl_ns = $&twl_ns
  meas tran toff_a trig v(sae) val=$&vh rise=1 targ v(wl15) val=$&vh fall=1 > /dev/null
  meas tran toff_b trig v(sae) val=$&vh rise=2 targ v(wl0) val=$&vh fall=1 > /dev/null
  meas tran toff_c trig v(sae) val=$&vh rise=3 targ v(wl10) val=$&vh fall=1 > /dev/null
  let toff = toff_a
  if toff_b > toff
    let toff = toff_b
  end
  if toff_c > toff
    let toff = toff_c
  end
  let toff_ns = toff*1e9
  set t_wl_off_ns = $&toff_ns
  * phase order at each rise and fall
  foreach cyc 1 2 3 4
    meas tran tpr when v(pch_b)=$&vh rise=$cyc > /dev/null
    meas tran twr when v(wlen)=$&vh rise=$cyc > /dev/null
    meas tran tpf when v(pch_b)=$&vh fall=$cyc > /dev/null
    meas tran twf when v(wlen)=$&vh fall=$cyc > /dev/null
    meas tran taf when v(acc)=$&vh fall=$cyc > /dev/null
    if tpr >= twr
      echo "order failed: run $pass cycle $cyc rise, WLEN before PCH_B"
      let order = 0
    end
    if twf >= tpf
      echo "order failed: run $pass cycle $cyc fall, PCH_B before WLEN"
      let order = 0
    end
    if tpf <= taf
      echo "order failed: run $pass cycle $cyc fall, PCH_B before ACC"
      let order = 0
    end
  end
  * the write, cycle 3
  meas tran tdr when v(wden)=$&vh rise=1 > /dev/null
  meas tran tdf when v(wden)=$&vh fall=1 > /dev/null
  meas tran tpr when v(pch_b)=$&vh rise=3 > /dev/null
  meas tran twf when v(wlen)=$&vh fall=3 > /dev/null
  meas tran tpf when v(pch_b)=$&vh fall=3 > /dev/null
  if tpr >= tdr
    echo "order failed: run $pass write rise, WDEN before PCH_B"
    let order = 0
  end
  if twf >= tdf
    echo "order failed: run $pass write fall, WDEN before WLEN"
    let order = 0
  end
  if tdf >= tpf
    echo "order failed: run $pass write fall, PCH_B before WDEN"
    let order = 0
  end
  meas tran saew max v(sae) from=20.5n to=30.5n > /dev/null
  meas tran dlw min v(dl_b) from=20.5n to=30.5n > /dev/null
  if saew > vlow
    echo "order failed: run $pass SAE in the write"
    let order = 0
  end
  if dlw < vsup - vlow
    echo "order failed: run $pass DL_B in the write"
    let order = 0
  end
  * WDEN only in the write
  meas tran wdr1 max v(wden) from=0 to=20.5n > /dev/null
  meas tran wdr2 max v(wden) from=30.5n to=40n > /dev/null
  if wdr1 > vlow
    echo "order failed: run $pass WDEN in a read"
    let order = 0
  end
  if wdr2 > vlow
    echo "order failed: run $pass WDEN in a read"
    let order = 0
  end
  * no WLEN or WDEN while PCH_B is low
  let clash = (v(wlen) gt vh) * (v(pch_b) lt vh) + (v(wden) gt vh) * (v(pch_b) lt vh)
  if vecmax(clash) > 0
    echo "order failed: run $pass WLEN or WDEN while PCH_B low"
    let order = 0
  end
  * unaddressed word lines, each line outside its own access
  foreach line 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    foreach win 0 1 2 3
      let own = 0
      if $line = 15
        if $win = 0
          let own = 1
        end
      end
      if $line = 0
        if $win = 1
          let own = 1
        end
      end
      if $line = 5
        if $win = 2
          let own = 1
        end
      end
      if $line = 10
        if $win = 3
          let own = 1
        end
      end
      if own = 0
        let wfrom = $win*10e-9 + 0.5e-9
        let wto = $win*10e-9 + 10.5e-9
        if $win = 0
          let wfrom = 0
        end
        if $win = 3
          let wto = 40e-9
        end
        meas tran gpk max v(wl$line) from=$&wfrom to=$&wto > /dev/null
        if gpk > glitch
          let glitch = gpk
        end
      end
    end
  end
end
let wl_glitch_mv = glitch*1000
echo "t_wl_ns = $t_wl_ns"
echo "t_sae_ns = $t_sae_ns"
echo "t_sae0_ns = $t_sae0_ns"
echo "t_wl_off_ns = $t_wl_off_ns"
echo "wl_glitch_mv = $&wl_glitch_mv"
echo "order_ok = $&order"
.endc
.end
