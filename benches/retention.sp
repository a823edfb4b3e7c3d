ST8T hold static noise margin on the retention supply
* Seevinck's method: the loop between the two halves is opened by two series
* DC noise sources of equal size, poled to flip the stored state. Each state
* is seeded by .nodeset, checked at zero noise, then the noise is bisected.
* The array rail VDDC sits at the retention supply vret, word line off.
.csparam vsup={vret}
.param vcell={vret}

* retention rail, word line off, bit lines at the supply
Vddc vddc 0 {vret}
Vwl wl 0 0
Vbl bl 0 {vdd}
Vblb blb 0 {vdd}

.control
set figure = hold_snm_mv
.endc
.include $ROOT/benches/snm_loop.sp
.end
