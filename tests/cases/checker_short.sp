short checker: two words written and read back, whole macro, sequencer in d_cosim
.include $ROOT/trim/codes.sp

* kit flop clock-to-Q into 20 fF, as in macro_checker
.param tflop = {vdd < 1.15 ? 0.45n : vdd > 1.25 ? 0.20n : 0.30n}
.param trim_use = {trim_code}

.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/checker_short.vvp"] delay={tflop}
.include $ROOT/benches/cosim_macro.sp

.csparam vsup = {vdd}
.control
save done bc0 bc1 bc2 bc3 bc4 bc5 bc6 bc7 bc8 bc9 bc10 br0 br1 br2 br3 br4 br5 br6 br7 br8 br9 br10
tran 100p 62n

* count what the tester read
let last = length(time) - 1
let half = vsup / 2
if done[last] lt half
  echo "checker_short: error: the tester did not finish"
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
if bits_read ne 32
  echo "checker_short: error: $&bits_read bits read, 32 expected"
  quit 1
end
echo "bits_correct = $&bits_correct"
.endc
.end
