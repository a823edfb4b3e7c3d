ST8T cell standby leakage
* One cell holding each state, word line off, bit lines and rail at the
* supply; leak_na is the larger total supply current of the two states.
.include $ROOT/spice/st8t_cell.sp
.csparam vsup={vdd}
.param state=1

* supplies, word line off, bit lines precharged
Vddc vddc 0 {vdd}
Vwl wl 0 0
Vbl bl 0 {vdd}
Vblb blb 0 {vdd}

Xcell wl bl blb vddc 0 st8t_cell

* state seed
.nodeset v(xcell.q)={state*vdd} v(xcell.qb)={(1-state)*vdd}

.control
set st = 1
repeat 2
  alterparam state = $st
  reset
  op
* check the seeded state
  let d = (2*$st - 1)*(v(xcell.q) - v(xcell.qb))
  if d < 0.9*vsup
    echo "ERROR: state $st not held"
    quit 1
  end
  let leak_state = -1e9*(i(vddc) + i(vbl) + i(vblb))
  set leak{$st} = "$&leak_state"
  set st = 0
end
echo "state 1 (q high): $leak1 nA, state 0: $leak0 nA"
let leak = $leak0
if $leak1 > $leak0
  let leak = $leak1
end
echo "leak_na = $&leak"
.endc
.end
