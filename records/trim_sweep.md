# Bit-line split against the trim code

Note that these runs were made before read_path bounded its step over the timed reads (design
notes, Benches and simulation): their splits read high, by 63 mV at ss, 1.08 V, -40 C and code 4,
and SAE and the access times late. records/trim.md holds the search made with the time grid.

The read_path deck, run with each TRIM code in turn (`trim_use` overrides the corner's recorded
code), on the extracted column: split_mv is the bit-line differential at each sense
amplifier's inputs when SAE crosses mid-rail, signed toward the stored data, smallest over the
16 columns and the two timed reads; t_access_ns is the clock edge to the last Q; t_sae_ns the
clock edge to SAE in the read of W0. Code 0 is the slowest code and 7 the fastest. Every run
below read every bit correctly.

Runs of 2026-12-24, one core a run:

```
signoff sim signoff/clinch.toml read_path --corner tt --at trim_use=0,1,2,3,4,5,6,7 --at vdd=1.2 --at temp=25 -j 2
signoff sim signoff/clinch.toml read_path --corner ss --at trim_use=0,1,2,3,4,5,6,7 --at vdd=1.08 --at temp=-40 -j 2
signoff sim signoff/clinch.toml read_path --corner ff --at trim_use=0,1,2,3,4,5,6,7 --at vdd=1.32 --at temp=-40 -j 2
```

## Split in mV

| code | tt, 1.2 V, 25 C | ss, 1.08 V, -40 C | ff, 1.32 V, -40 C |
|---|---|---|---|
| 0 | 569.5 | 587.3 | 619.6 |
| 1 | 474.5 | 488.7 | 511.4 |
| 2 | 369.3 | 370.1 | 396.6 |
| 3 | 258.9 | 263.4 | 258.4 |
| 4 | 137.0 | 131.9 | 151.6 |
| 5 | 33.3 | 25.8 | 53.8 |
| 6 | -3.0 | -5.6 | -1.4 |
| 7 | -5.8 | -6.4 | -6.0 |

## Access time and sense enable in ns

| code | tt t_access | tt t_sae | ss t_access | ss t_sae | ff t_access | ff t_sae |
|---|---|---|---|---|---|---|
| 0 | 1.567 | 1.105 | 2.640 | 1.848 | 1.015 | 0.722 |
| 1 | 1.543 | 1.061 | 2.582 | 1.788 | 0.991 | 0.699 |
| 2 | 1.510 | 1.027 | 2.512 | 1.721 | 0.971 | 0.679 |
| 3 | 1.478 | 0.988 | 2.427 | 1.680 | 0.947 | 0.648 |
| 4 | 1.432 | 0.948 | 2.351 | 1.579 | 0.918 | 0.623 |
| 5 | 1.390 | 0.907 | 2.294 | 1.513 | 0.897 | 0.599 |
| 6 | 1.370 | 0.870 | 2.232 | 1.446 | 0.889 | 0.573 |
| 7 | 1.371 | 0.833 | 2.235 | 1.382 | 0.888 | 0.548 |

One code moves SAE by 34 to 44 ps at tt, 41 to 101 ps at ss (the step between codes 3 and 4
is the widest) and 19 to 31 ps at ff, and the split by 98 to 138 mV between codes 2 and 5.
At tt the 90 mV crossing lies between codes 4 and 5, inside the band of codes 3 to 5 that the
plan sets. Code 0 reads at all three corners, with 0.10 ns (ff) to 0.29 ns (ss) more
access time than code 4. At codes 6 and 7 SAE rises before the word line has moved the bit
lines; those nominal runs still read correctly, because the StrongARM keeps integrating after
SAE passes mid-rail, but there is no margin against its offset, and the 90 mV rule excludes
them.

## Choice of the codes

Per process corner, the first code from 7 down whose split is 90 mV or more at 1.08 and
1.32 V, -40 and 125 C. Codes 7, 6 and 5 fall short at tt, ss and ff at their own supply and
temperature (above). Code 4 at every corner and every end, with the codes written in
trim/codes.csv (run of 2026-12-24, `signoff sim signoff/clinch.toml read_path -j 6`, the rows'
own supply and temperature lists):

| corner | 1.08 V, -40 C | 1.32 V, -40 C | 1.08 V, 125 C | 1.32 V, 125 C |
|---|---|---|---|---|
| tt | 129.4 | 165.6 | 108.8 | 147.5 |
| ss | 131.9 | 148.3 | 120.6 | 145.6 |
| ff | 145.0 | 151.6 | 110.1 | 133.5 |
| sf | 116.7 | 128.7 | 93.7 | 127.7 |
| fs | 137.4 | 153.6 | 111.4 | 151.9 |

For sf and fs, code 5 was run at their worst end for code 4 (1.08 V, 125 C), with code 0 there
as well (`signoff sim signoff/clinch.toml read_path --corner sf,fs --at trim_use=5,0 --at
vdd=1.08 --at temp=125 -j 1`): code 5 gives 39.8 mV at sf and 48.0 mV at fs, below the row, so
code 5 is out at both; code 0 reads there, with 391.9 and 485.0 mV and an access of 1.97 and
2.04 ns.

Code 4 is chosen at every corner. The thinnest margin is sf at 1.08 V and 125 C, 3.7 mV above
the row; the trim of milestone 3 scales the extracted wiring by the corner's factor (review
case M5) and confirms the code with March C-, and will step to code 3 there if the scaled
split falls below 90 mV.

## On the schematic

The same sweep on the schematic column with estimated wire loads (BL 65 um), run in the
periphery helper's run folder before the drawn column went in (its run outputs were not kept;
the figures are those it reported): tt, 1.2 V, 25 C: 608.2, 481.9, 343.4, 222.2, 91.4, 13.6,
-0.1, -0.2 mV for codes 0 to 7; ss, 1.08 V, -40 C: 565.5, 449.1, 374.5, 220.8, 78.2, 6.1, -0.3,
-0.3 mV. The drawn column gives 35 to 55 mV more at codes 3 and 4: its bit lines carry less
wiring than the 65 um estimate.

## First cut, before the delay-line repair (M1)

Kept for the review table (R7, M1): the first cut's line, whose taps were one loaded pair apart.
Schematic read_path, minimum over 16 columns and the last two reads, in mV. Empty cells were not
run, except three runs that stopped with "timestep too small" before the power-up state was
added to the benches: code 5 at tt, 1.32 V, -40 C; code 4 at tt, 1.08 V, 125 C; code 7 at fs,
1.08 V, 125 C.

| corner | supply, temperature | code 7 | code 6 | code 5 | code 4 |
|---|---|---|---|---|---|
| tt | 1.08 V, -40 C | 4.4 | 175.9 | 449.6 | 715.6 |
| tt | 1.32 V, -40 C | 7.7 | 214.0 | | 848.9 |
| tt | 1.08 V, 125 C | 16.2 | 191.5 | 425.0 | |
| tt | 1.32 V, 125 C | 18.2 | 228.9 | 519.0 | 774.4 |
| ss | 1.08 V, -40 C | 1.1 | 151.6 | | |
| ss | 1.32 V, -40 C | 3.0 | 226.4 | | |
| ss | 1.08 V, 125 C | 7.6 | 177.7 | | |
| ss | 1.32 V, 125 C | 11.6 | 210.3 | | |
| ff | 1.08 V, -40 C | 5.4 | 194.0 | | |
| ff | 1.32 V, -40 C | 12.8 | 239.1 | | |
| ff | 1.08 V, 125 C | 20.1 | 192.5 | | |
| ff | 1.32 V, 125 C | 30.6 | 248.9 | | |
| sf | 1.08 V, -40 C | 5.1 | 199.2 | | |
| sf | 1.32 V, -40 C | 8.6 | 231.6 | | |
| sf | 1.08 V, 125 C | 15.0 | 176.8 | | |
| sf | 1.32 V, 125 C | 19.1 | 222.7 | | |
| fs | 1.08 V, -40 C | 1.6 | 167.0 | | |
| fs | 1.32 V, -40 C | 1.0 | 190.8 | | |
| fs | 1.08 V, 125 C | | 160.8 | | |
| fs | 1.32 V, 125 C | 14.2 | 210.1 | | |
