# Macro mismatch on read_path

Run: `signoff sim signoff/clinch.toml read_path --corner ss --samples 10 --at vdd=1.08 --at temp=-40,125 -j 3 --out DIR`,
2026-12-25, on the extracted column with code 3 at ss (`make trim`), with read_path's step
bounded by its sines over the timed reads, within 1 mV and 1 ps of a converged step
(records/read_convergence.md). Each sample draws the kit's mismatch models (mos_ss_mismatch,
res_wcs_mismatch, cap_wcs_mismatch) with ngspice's fixed seed equal to the sample number, so
seed N is the same draw at both temperatures. The bench reads W0 (all 0) and then W15 (all 1)
through all 16 columns after writing them; a printed t_access_ns means that all 32 output
transitions came in their own cycle and no output moved outside it. split_mv is the smallest
bit-line split at sense enable over the 32 reads.

| seed | -40 C: split_mv | -40 C: read | -40 C: t_access_ns | 125 C: split_mv | 125 C: read | 125 C: t_access_ns |
|---|---|---|---|---|---|---|
| none (nominal) | 184.9 | correct | 2.309 | 180.3 | correct | 2.326 |
| 1 | 151.5 | correct | 2.344 | 149.8 | correct | 2.359 |
| 2 | 154.9 | correct | 2.340 | 155.7 | correct | 2.353 |
| 3 | 148.8 | correct | 2.334 | 152.0 | correct | 2.349 |
| 4 | none | operating point failed | none | 162.2 | correct | 2.333 |
| 5 | 202.1 | correct | 2.327 | 183.4 | correct | 2.341 |
| 6 | 190.3 | correct | 2.332 | 183.1 | correct | 2.344 |
| 7 | 162.1 | correct | 2.334 | 161.3 | correct | 2.349 |
| 8 | 136.4 | correct | 2.336 | 140.2 | correct | 2.352 |
| 9 | 104.8 | correct | 2.311 | 112.1 | correct | 2.333 |
| 10 | 133.4 | correct | 2.304 | 129.2 | correct | 2.320 |

Seed 4 at -40 C stops before the transient: "Transient op failed, timestep too small" at the
initial time point, as in every run of this draw so far. It is a failure of the simulation, not
a read, and is counted as neither correct nor wrong; it stays on the pending list
(mismatch_cold_op).

## Against the sense amplifier's offset

The sense amplifier's offset sigma is 9.81 mV at tt (sa_offset, 40 samples), so its 6-sigma
offset is 58.9 mV. The smallest split of the 19 seeds that ran is 104.8 mV (seed 9, -40 C),
45.9 mV above the 6-sigma offset and 14.8 mV above the 90 mV that the bit-line split row asks at
the nominal corner.

## Earlier runs

A run of the same command on 2026-12-25 with read_path's 20 ps grid, which was not converged,
gave 107.9 mV for seed 9 at -40 C and splits 0.4 to 3.2 mV higher than these.

## First run

The first run of 2026-12-24, at code 4 and before read_path bounded its step over the timed reads
(design notes, Benches and simulation), read splits of 65.7 to 131.9 mV, which read high by
about 63 mV, and lost seeds 9 and 10 at -40 C at the operating point. Its figures are not used.
