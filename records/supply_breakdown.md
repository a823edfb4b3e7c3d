# Supply current by block (design review M6)

Each block on its own supply, with a 0 V source in series, at tt, 1.2 V, 25 C, 100 MHz,
alternating reads and writes (the supply_current bench; 20 cycles after 4 of warm-up).
The copy is tests/review/m6_blocks_apart.patch, applied by the review script.

| block | before the repairs (first cut) | after (2026-12-24) | budget aim of the review |
|---|---|---|---|
| sequencer | 87.0 | 85.0 | |
| ctrl | 42.3 | 26.0 | ctrl and delay line 30 together |
| delay line | 19.2 | 12.8 | |
| row decoder | 9.3 | 9.9 | |
| 16 columns (precharge, write driver, sense amplifier, bit lines) | 117.5 | 133.7 | |
| 256 cells | 3.0 | 7.9 | |
| all | 278.3 | 275.3 | 255 with loads from the drawn cell; 300 the specification's limit |

Units: uA. Before: the first cut's run of the same copy, as the review records it. After:
`scripts/review_case.sh m6_blocks_apart supply_current --corner tt -j 1`, run of 2026-12-24
(log build/review/m6_blocks_apart.log), with the repaired ctrl and delay line and
spice/column_est.sp carrying the loads estimated from the drawn cell.

ctrl and the delay line fell from 61.5 to 38.8 uA, not to 30. Of that, PCH_B, WLEN and WDEN
into their loads take 18.4 uA and SAE 7.7 uA (`make block-current`, design notes, Periphery),
which the two blocks can only lower by lowering the loads. The columns and the cells rose by
16.2 and 4.9 uA, because the estimated loads now come from the drawn cell's wires and
junctions, larger than the first estimate (about 7 uA). The macro draws 275.3 uA: within the
specification's 300 uA, but 20.3 uA above the 255 uA that the review aimed for. That aim stays on
the pending list (review_m6_current) with this figure.
