macro checker: checkerboard and inverse in march order, whole macro, sequencer in d_cosim
.include $ROOT/trim/codes.sp

* kit flop clock-to-Q into 20 fF: slow Liberty at 1.08 V, fast at 1.32 V, typical at 1.2 V
.param tflop = {vdd < 1.15 ? 0.45n : vdd > 1.25 ? 0.20n : 0.30n}
.param trim_use = {trim_code}

.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/checker.vvp"] delay={tflop}
.include $ROOT/benches/cosim_macro.sp

* tran's 100 ps bound holds the step. It puts the interval from the word line's rise to SAE's
* in the last read 40 ps longer than a 10 ps step does at ss, 1.08 V, -40 C (9 ps at fs, 1.32 V,
* 125 C), so the reads have more split than the transistors give; a 20 ps grid over every read
* holds it within 5 ps but took a fifth more time a run in CI (21.1 to 22.7 min against 17.7 to
* 18.7 on the same machine), and is not used.
* read_path, with its grid, judges the split (records/ci_cost.md; pending, checker_sae_timing).

.csparam vsup = {vdd}
.control
save done bc0 bc1 bc2 bc3 bc4 bc5 bc6 bc7 bc8 bc9 bc10 br0 br1 br2 br3 br4 br5 br6 br7 br8 br9 br10
let row = 0
while row lt 16
  let column = 0
  while column lt 16
    set r = "$&row"
    set c = "$&column"
    save xdut.xarray.xcol{$c}.xcell{$r}_q
    let column = column + 1
  end
  let row = row + 1
end
tran 100p 656n

* count what the tester read
let last = length(time) - 1
let half = vsup / 2
let finished = done[last]
if finished lt half
  echo "macro_checker: error: the tester did not finish"
  quit 1
end
let bits_correct = 0
let bits_read = 0
let weight = 1
foreach bit 0 1 2 3 4 5 6 7 8 9 10
  let level = bc{$bit}[last]
  if level gt half
    let bits_correct = bits_correct + weight
  end
  let level = br{$bit}[last]
  if level gt half
    let bits_read = bits_read + weight
  end
  let weight = 2 * weight
end
if bits_read ne 512
  echo "macro_checker: error: $&bits_read bits read, 512 expected"
  quit 1
end

* probe every storage node after each write pass
* Pass one ends with word 15 written in the cycle from 165 ns; pass two with the cycle from 485 ns.
let bits_written = 0
foreach pass 1 2
  if $pass = 1
    let probe = 174n
  else
    let probe = 494n
  end
  let row = 0
  while row lt 16
    let column = 0
    while column lt 16
      let expect = row + column - 2 * floor((row + column) / 2)
      if $pass = 2
        let expect = 1 - expect
      end
      set r = "$&row"
      set c = "$&column"
      meas tran stored find v(xdut.xarray.xcol{$c}.xcell{$r}_q) at=$&probe > /dev/null
      if (stored gt half) = (expect gt 0.5)
        let bits_written = bits_written + 1
      end
      let column = column + 1
    end
    let row = row + 1
  end
end
echo "bits_correct = $&bits_correct"
echo "bits_written = $&bits_written"
.endc
.end
