VTHN of sg13_lv_nmos at the stack size
* constant-current threshold: VGS where ID = 100 nA x W/L, VDS = 50 mV, VSB = 0
.param wdev=1.2u ldev=0.13u
.param itarget={100n*wdev/ldev}
.csparam itarget={itarget}

* device under test
Vd d 0 0.05
Vg g 0 0
Xm d g 0 0 sg13_lv_nmos w={wdev} l={ldev} ng=1 m=1

.control
dc Vg 0 0.8 1m
let id = -i(Vd)
meas dc vthn_v when id=itarget
.endc
.end
