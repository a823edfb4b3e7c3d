# Design notes

Each entry is a failure met while designing, with its cause and the fix.

## Bit cell

**The threshold deck would not run.** A parameter named `ln` clashed with ngspice's built-in
`ln()` function, which surfaced as "Undefined parameter [l]" inside the kit's model. The
parameters are now named `wdev` and `ldev`.

**The SNM search lost its bounds.** Each `op` opens a new plot, so vectors made with `let`
before it disappear, and the bisection stopped with "RHS invalid". The loop state is now kept
in shell variables (`set`).

**The retention bench failed 2 of 40 samples at tt** with "state 0 survives half the supply".
The Schmitt half's raised trip point makes the margin of state 0 wider than half the rail, so
the search ceiling of half the supply was too low. The ceiling is now the full rail, bisected
in 12 steps (0.26 mV at 1.08 V), in the snm bench too.

## Sequencer

**The RTL flops never reset in simulation.** A reset net that starts low gives no falling edge,
so `negedge rst_n` never fired and the toggle flop stayed unknown. Benches now start RST_N high,
pulse it low and release it, as a real power-on reset does.
