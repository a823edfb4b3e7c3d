column read: one bit column writes and reads its first and last cell

* supply
VDD vdd 0 {vdd}
VDDM vddm 0 {vdd}

* One access every 10 ns from 5 ns: write 0 to cell 0, write 0 to cell 15, read cell 0,
* read cell 15, write 1 to cell 0, write 1 to cell 15, read cell 0, read cell 15.
* Each access turns the precharge off at its start, raises the word line 0.2 ns later and
* ends by 4 ns; a write holds WDEN from 0.4 to 2.4 ns; a read fires SAE a fixed 0.1 ns
* after the word line and drops the word line 0.2 ns after SAE.
VPCH pch_src 0 pwl(0 0
+ 5n 0 5.05n {vdd} 9n {vdd} 9.05n 0 15n 0 15.05n {vdd} 19n {vdd} 19.05n 0
+ 25n 0 25.05n {vdd} 29n {vdd} 29.05n 0 35n 0 35.05n {vdd} 39n {vdd} 39.05n 0
+ 45n 0 45.05n {vdd} 49n {vdd} 49.05n 0 55n 0 55.05n {vdd} 59n {vdd} 59.05n 0
+ 65n 0 65.05n {vdd} 69n {vdd} 69.05n 0 75n 0 75.05n {vdd} 79n {vdd} 79.05n 0)
VWL0 wl0_src 0 pwl(0 0
+ 5.2n 0 5.25n {vdd} 7.6n {vdd} 7.65n 0
+ 25.2n 0 25.25n {vdd} 25.5n {vdd} 25.55n 0
+ 45.2n 0 45.25n {vdd} 47.6n {vdd} 47.65n 0
+ 65.2n 0 65.25n {vdd} 65.5n {vdd} 65.55n 0)
VWL15 wl15_src 0 pwl(0 0
+ 15.2n 0 15.25n {vdd} 17.6n {vdd} 17.65n 0
+ 35.2n 0 35.25n {vdd} 35.5n {vdd} 35.55n 0
+ 55.2n 0 55.25n {vdd} 57.6n {vdd} 57.65n 0
+ 75.2n 0 75.25n {vdd} 75.5n {vdd} 75.55n 0)
VWDEN wden_src 0 pwl(0 0
+ 5.4n 0 5.45n {vdd} 7.4n {vdd} 7.45n 0 15.4n 0 15.45n {vdd} 17.4n {vdd} 17.45n 0
+ 45.4n 0 45.45n {vdd} 47.4n {vdd} 47.45n 0 55.4n 0 55.45n {vdd} 57.4n {vdd} 57.45n 0)
VSAE sae_src 0 pwl(0 0
+ 25.3n 0 25.35n {vdd} 28n {vdd} 28.05n 0 35.3n 0 35.35n {vdd} 38n {vdd} 38.05n 0
+ 65.3n 0 65.35n {vdd} 68n {vdd} 68.05n 0 75.3n 0 75.35n {vdd} 78n {vdd} 78.05n 0)
VD d_src 0 pwl(0 0 42n 0 42.05n {vdd})

* kit buffers drive the column's inputs
XBPCH pch_b pch_src vdd 0 sg13g2_buf_2
XBWL0 wl0 wl0_src vdd 0 sg13g2_buf_2
XBWL15 wl15 wl15_src vdd 0 sg13g2_buf_2
XBWDEN wden wden_src vdd 0 sg13g2_buf_2
XBSAE sae sae_src vdd 0 sg13g2_buf_2
XBD d d_src vdd 0 sg13g2_buf_2

* the column; unaddressed word lines held low
XDUT wl0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wl15 pch_b wden d sae q vddm vddm 0 column

* output load: 20 fF of wire and one sg13g2_inv_1
XCQ q 0 cparasitic C=20f
XIQ qn q vdd 0 sg13g2_inv_1

.option method=gear reltol=1e-4
.csparam vsup = {vdd}
.control
save q wl0 wl15 sae xdut.bl xdut.blb
tran 20p 82n
let last = length(time) - 1
if time[last] lt 81.9n
  echo "column_read: error: the transient stopped early"
  quit 1
end
let half = vsup / 2

* Q is sampled 1.5 ns after SAE rises; each read expects the value last written
let bits_correct = 0
let split = 10
let failures = 0
foreach read 25 35 65 75
  let t_read = $read * 1e-9
  let t_sae = -1
  meas tran t_sae when v(sae)=$&half rise=1 td=$&t_read > /dev/null
  if t_sae lt 0
    echo "column_read: error: no sense enable in the read at $read ns"
    quit 1
  end
  let expected = 0
  if $read gt 40
    let expected = 1
  end
  let t_sample = t_sae + 1.5n
  meas tran level find v(q) at=$&t_sample > /dev/null
  meas tran bl find v(xdut.bl) at=$&t_sae > /dev/null
  meas tran blb find v(xdut.blb) at=$&t_sae > /dev/null
  let difference = blb - bl
  if expected gt 0
    let difference = bl - blb
  end
  if difference lt split
    let split = difference
  end
  let got = 0
  if level gt half
    let got = 1
  end
  if got eq expected
    let bits_correct = bits_correct + 1
  else
    echo "column_read: read at $read ns gave $&got, expected $&expected"
  end
end
let split_mv = split * 1e3
echo "bits_correct = $&bits_correct"
echo "split_mv = $&split_mv"
.endc
.end
