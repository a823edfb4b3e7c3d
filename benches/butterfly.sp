Butterfly: transfer curves of the two cell halves in read, for the datasheet plot
.csparam vsup={vdd}

* supplies, word line on, bit lines at the supply
Vddc vddc 0 {vdd}
Vwl wl 0 {vdd}
Vbl bl 0 {vdd}
Vblb blb 0 {vdd}

* each half driven alone, its output loaded by the other half's input
Vin in 0 0
Xplain wl bl in out_plain vddc 0 st8t_half_plain
Xst wl blb in out_st vddc 0 st8t_half_st
Xplain_load wl bl out_st plain_load_out vddc 0 st8t_half_plain
Xst_load wl blb out_plain st_load_out vddc 0 st8t_half_st

.control
* sweep up, then down: the Schmitt half has two branches
let top = vsup
dc vin 0 $&top 2m
if length(v(out_plain)) lt 100
  echo "butterfly: error: the rising sweep stopped early"
  quit 1
end
wrdata butterfly_up.txt v(out_plain) v(out_st)

dc vin $&top 0 -2m
if length(v(out_plain)) lt 100
  echo "butterfly: error: the falling sweep stopped early"
  quit 1
end
wrdata butterfly_down.txt v(out_plain) v(out_st)
let points = length(v(out_plain))
echo "points = $&points"
.endc
.end
