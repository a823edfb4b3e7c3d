ST8T read static noise margin
* Seevinck's method: the loop between the two halves is opened by two series
* DC noise sources of equal size, poled to flip the stored state. Each state
* is seeded by .nodeset, checked at zero noise, then the noise is bisected.
.csparam vsup={vdd}
.param vcell={vdd}

* supplies, word line on, bit lines at the supply
Vddc vddc 0 {vdd}
Vwl wl 0 {vdd}
Vbl bl 0 {vdd}
Vblb blb 0 {vdd}

.control
set figure = read_snm_mv
.endc
.include $ROOT/benches/snm_loop.sp
.end
