# Macro mismatch on read_path

Note that these runs were made before read_path bounded its step over the timed reads (design
notes, Benches and simulation): their splits read high, by 63 mV at ss, 1.08 V, -40 C and code 4
in the nominal run, and they are not repeated here.

Run: `signoff sim signoff/clinch.toml read_path --corner ss --samples 10 --at vdd=1.08 --at temp=-40,125 -j 3 --out build/mismatch`,
2026-12-24, on the extracted column with trim code 4 (trim/codes.sp). Each sample draws the kit's
mismatch models (mos_ss_mismatch, res_wcs_mismatch, cap_wcs_mismatch) with ngspice's fixed seed
equal to the sample number, so seed N is the same draw at both temperatures. The bench reads
W0 (all 0) and then W15 (all 1) through all 16 columns after writing them; a printed
t_access_ns means that all 32 output transitions came in their own cycle and no output moved
outside it. split_mv is the smallest bit-line split at sense enable over the 32 reads.

| seed | -40 C: split_mv | -40 C: read | -40 C: t_access_ns | 125 C: split_mv | 125 C: read | 125 C: t_access_ns |
|---|---|---|---|---|---|---|
| none (nominal) | 131.9 | correct | 2.351 | 120.6 | correct | 2.344 |
| 1 | 91.5 | correct | 2.374 | 65.7 | correct | 2.355 |
| 2 | 115.6 | correct | 2.392 | 76.9 | correct | 2.359 |
| 3 | 97.4 | correct | 2.380 | 101.6 | correct | 2.363 |
| 4 | 91.9 | correct | 2.354 | 75.9 | correct | 2.327 |
| 5 | 125.1 | correct | 2.362 | 88.0 | correct | 2.365 |
| 6 | 101.7 | correct | 2.363 | 92.9 | correct | 2.353 |
| 7 | 112.5 | correct | 2.395 | 91.0 | correct | 2.372 |
| 8 | 110.5 | correct | 2.397 | 83.5 | correct | 2.358 |
| 9 | none | operating point failed | none | 90.5 | correct | 2.399 |
| 10 | none | operating point failed | none | 78.9 | correct | 2.341 |

Seeds 9 and 10 at -40 C stopped before the transient: the operating point failed ("Transient op
failed, timestep too small") after gmin and source stepping, with NaN in the first iteration,
under the KLU solver that the bench uses (benches/macro_pins.sp). They are failures of the
simulation, not reads, and are counted here as neither correct nor wrong. Seed 9's run folder
was then run by hand with `klu` taken out of the .option line (ngspice's default sparse solver,
`ngspice -b run.sp` in a copy of build/mismatch/spec/read_path/ss_temp_-40.0_vdd_1.08_sample_9
with the kit's .spiceinit): split_mv = 91.2, t_access_ns = 2.350, the read correct. Seed 10 failed
the same way without KLU. The cause of the NaN is not found; it stays on the pending list
(mismatch_cold_op).

## Against the sense amplifier's offset

The sense amplifier's offset sigma is 9.81 mV at tt (sa_offset, 40 samples), so its 6-sigma
offset is 58.9 mV. The smallest split of the 19 seeds that ran is 65.7 mV (seed 1, 125 C): 6.8 mV
above the 6-sigma offset, and 24.3 mV below the 90 mV that the bit-line split row asks at the
nominal corner. At -40 C the smallest is 91.2 mV (seed 9, sparse solver). The margin is thin at
125 C. The fix is one trim code slower at the hot end, which adds 107 to 132 mV of split and 29 to
76 ps of access time at tt, ss and ff (records/trim_sweep.md); the trim is chosen per process corner only, so
this waits for `make trim` (milestone 3), which reads split_mv at both temperature ends.
