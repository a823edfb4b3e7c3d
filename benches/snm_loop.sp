* ST8T noise-margin loop for the snm and retention benches
* A deck defines .param vcell (the array rail), .csparam vsup, the sources on vddc, wl, bl
* and blb, and the shell variable figure, the name that the result is printed under.
.param state=1

* two halves, loop opened
Xplain wl bl inp q vddc 0 st8t_half_plain
Xst wl blb ins qb vddc 0 st8t_half_st

* noise sources: state 1 (q high) flips by raising inp and lowering ins
Vnp inp qb 0
Vns ins q 0

* state seed
.nodeset v(q)={state*vcell} v(qb)={(1-state)*vcell} v(inp)={(1-state)*vcell} v(ins)={state*vcell}

.control
* loop state lives in shell variables: each op opens a new plot
set st = 1
repeat 2
  alterparam state = $st
  reset
  let sgn = 2*$st - 1
  set sgn = "$&sgn"
* check the seeded state at zero noise
  alter vnp dc = 0
  alter vns dc = 0
  op
  let d = $sgn*(v(q) - v(qb))
  if d < 0.6*vsup
    echo "ERROR: state $st not held at zero noise"
    quit 1
  end
* the cell must flip at a noise of the full rail
  let hi = vsup
  set hi = "$&hi"
  let vp = $sgn*$hi
  let vn = -$sgn*$hi
  alter vnp dc = $&vp
  alter vns dc = $&vn
  op
  let d = $sgn*(v(q) - v(qb))
  if d > 0
    echo "ERROR: state $st survives the full rail"
    quit 1
  end
* bisect the largest noise the cell survives, to vsup/4096
  set lo = 0
  repeat 12
    let mid = ($lo + $hi)/2
    set mid = "$&mid"
    let vp = $sgn*mid
    let vn = -$sgn*mid
    alter vnp dc = $&vp
    alter vns dc = $&vn
    op
    let d = $sgn*(v(q) - v(qb))
    if d > 0
      set lo = $mid
    else
      set hi = $mid
    end
  end
  let snm_state = $lo*1000
  set snm{$st} = "$&snm_state"
  set st = 0
end
echo "state 1 (q high): $snm1 mV, state 0: $snm0 mV"
let snm_min = $snm0
if $snm1 < $snm0
  let snm_min = $snm1
end
echo "$figure = $&snm_min"
.endc
