ST8T half transfer curves
* OUT against IN of both halves, word line off, swept up and then down.
* Writes st8t_transfer.csv in the run folder for scripts/plot_transfer.py.
.csparam vsup={vdd}

Vddc vddc 0 {vdd}
Vwl wl 0 0
Vbl bl 0 {vdd}
Vin in 0 0

Xplain wl bl in out_plain vddc 0 st8t_half_plain
Xst wl bl in out_st vddc 0 st8t_half_st

.control
let vstep = vsup/600
dc vin 0 $&vsup $&vstep
setplot dc1
let up_plain = v(out_plain)
let up_st = v(out_st)
meas dc vsph when v(out_st)=vsup/2 fall=1
meas dc vm_plain when v(out_plain)=vsup/2 fall=1
dc vin $&vsup 0 -$&vstep
setplot dc2
let down_st = v(out_st)
meas dc vspl when v(out_st)=vsup/2 rise=1
set wr_singlescale
set wr_vecnames
wrdata st8t_transfer.csv dc1.v(in) dc1.up_plain dc1.up_st dc2.v(in) dc2.down_st
.endc
.end
