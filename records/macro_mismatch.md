# Macro mismatch on read_path

Run: `signoff sim signoff/clinch.toml read_path --corner ss --samples 10 --at vdd=1.08 --at temp=-40,125 -j 3 --out build/mismatch`,
2026-12-25, on the extracted column with the trim codes of `make trim` (code 3 at ss), with
read_path's time grid over the timed reads. Each sample draws the kit's mismatch models
(mos_ss_mismatch, res_wcs_mismatch, cap_wcs_mismatch) with ngspice's fixed seed equal to the
sample number, so seed N is the same draw at both temperatures. The bench reads W0 (all 0) and
then W15 (all 1) through all 16 columns after writing them; a printed t_access_ns means that all
32 output transitions came in their own cycle and no output moved outside it. split_mv is the
smallest bit-line split at sense enable over the 32 reads.

| seed | -40 C: split_mv | -40 C: read | -40 C: t_access_ns | 125 C: split_mv | 125 C: read | 125 C: t_access_ns |
|---|---|---|---|---|---|---|
| none (nominal) | 185.3 | correct | 2.309 | 182.5 | correct | 2.327 |
| 1 | 152.8 | correct | 2.345 | 151.9 | correct | 2.360 |
| 2 | 156.0 | correct | 2.341 | 158.8 | correct | 2.354 |
| 3 | 150.1 | correct | 2.335 | 154.1 | correct | 2.349 |
| 4 | none | operating point failed | none | 163.8 | correct | 2.334 |
| 5 | 204.1 | correct | 2.330 | 185.4 | correct | 2.342 |
| 6 | 192.6 | correct | 2.333 | 185.0 | correct | 2.345 |
| 7 | 165.3 | correct | 2.335 | 163.1 | correct | 2.350 |
| 8 | 139.0 | correct | 2.337 | 142.2 | correct | 2.352 |
| 9 | 107.9 | correct | 2.313 | 114.4 | correct | 2.333 |
| 10 | 134.9 | correct | 2.304 | 131.1 | correct | 2.321 |

Seed 4 at -40 C stopped before the transient: "Transient op failed, timestep too small" at the
initial time point, on the clock net, under the KLU solver that the bench uses. It is a failure
of the simulation, not a read, and is counted as neither correct nor wrong; its cause is not
found, and it stays on the pending list (mismatch_cold_op). Seeds 9 and 10, which failed the
same way in the first run, ran here, with read_path's lower rshunt.

## Against the sense amplifier's offset

The sense amplifier's offset sigma is 9.81 mV at tt (sa_offset, 40 samples), so its 6-sigma
offset is 58.9 mV. The smallest split of the 19 seeds that ran is 107.9 mV (seed 9, -40 C),
49.0 mV above the 6-sigma offset and 17.9 mV above the 90 mV that the bit-line split row asks at
the nominal corner.

## First run

The first run of 2026-12-24, at code 4 and before read_path bounded its step over the timed reads
(design notes, Benches and simulation), read splits of 65.7 to 131.9 mV, which read high by
about 63 mV, and lost seeds 9 and 10 at -40 C at the operating point. Its figures are not used.
