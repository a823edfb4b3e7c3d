# Time step of the model's block decks

The three block decks that measure the real-number model's parameters bound their step only
over the edges that they time. A sine source across a 1 pF capacitor holds the step near a few
ps there through the error control, without breakpoints, and tran's bound of 250 ps holds
everywhere else. Each window opens on a breakpoint of the deck's own sources, where the step
is already small, and is a whole number of periods long, so that a second sine of opposite sign
cancels the first when the window closes.

| deck | windows | sine | step in the windows | bound elsewhere |
|---|---|---|---|---|
| benches/model_periphery.sp | 15 to 16.32 ns, 25 to 26.32 ns (CLK corner to past the word line) | 25 GHz | 3.9 ps mean | 250 ps |
| benches/model_column.sp | 35, 45, 55, 65 ns, each 0.7 ns (precharge release to past SAE) | 50 GHz | 1.9 ps mean | 250 ps |
| benches/model_sense.sp, timed runs | 0.3 to 1.5 ns, 10.3 to 11.5 ns (DL_IN corner to past Q) | 15 GHz | 2.3 ps mean | 250 ps |
| benches/model_sense.sp, offset bisection | none (the sines' amplitude is set to 0) | | | 20 ps |

Every figure of each deck is within 1 ps and 1 mV of the converged plain-step deck at tt, and
the three decks took 263 s in model_vs_column against 394 s for the decks of before, whose
10 ps (periphery, column) and 5 ps (sense) steps were not converged.

Runs of 2026-12-25 at tt (1.2 V, 25 C), one ngspice on one core, while other runs shared the
8-core machine. Walls are therefore upper bounds, and time points and Newton iterations are
the measure of cost.

## What tran's step means in these decks

When no tmax is given, ngspice 45 bounds the step by tstep if tstep is below
(tstop - tstart) / 50, and by (tstop - tstart) / 50 otherwise (src/spicelib/analysis/traninit.c;
`set nostepsizelimit` would drop the first case). Every tran line of the decks of before had
tstep below that fiftieth (10 ps against 640 ps and 1.44 ns, 5 ps against 280, 60 and 46 ps),
so each ran at exactly its tstep, with no rejected point and about tstop / tstep accepted
points. With tmax given, as now, tstep sets only the first step.

## Commands

The reference is the bench as it was:

    signoff sim signoff/clinch.toml model_vs_column --corner tt -j 1 --out /work/runs/h2/base

Each variant below is one composed deck of that run folder (spec/model_vs_column/tt/model_*.sp)
with its tran line or sources edited, run by `ngspice -b` in a folder holding the run's
spice/.spiceinit, with `rusage all` added after every tran line for the point counts. The
changed decks were then run by the same `signoff sim` command into /work/runs/h2/final.

## Convergence and the bounded decks

A plain deck is converged when halving its step moves no time figure by more than 1 ps and no
voltage figure by more than 1 mV. A bounded deck is compared with the converged plain deck and
with the finest one, never only with the deck before.

### model_periphery.sp (times in ns)

| deck | clk_acc 15 | acc_wlen 15 | wlen_wl 15 | acc_sae 15 | clk_acc 25 | acc_wlen 25 | wlen_wl 25 | acc_sae 25 | accepted | rejected | iterations | wall, s | result |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| `tran 10p 32n` (as it was) | 0.35452 | 0.41267 | 0.12635 | 0.47382 | 0.39302 | 0.40964 | 0.12613 | 0.47186 | 3250 | 0 | 8349 | 141.6 | not converged: acc_sae -2.2 ps at 5 ps |
| `tran 5p 32n` | 0.35284 | 0.41215 | 0.12593 | 0.47164 | 0.39169 | 0.40915 | 0.12575 | 0.46968 | 6450 | 0 | 15520 | 233.6 | converged: at most 0.64 ps from 2.5 ps |
| `tran 2.5p 32n` | 0.35241 | 0.41198 | 0.12581 | 0.47100 | 0.39132 | 0.40903 | 0.12563 | 0.46909 | 12850 | 0 | 29692 | 386.2 | finest |
| sine 100 GHz to 16.05, 26.05 ns, 250 ps | 0.35241 | 0.41169 | 0.12579 | 0.47081 | 0.39117 | 0.40870 | 0.12668 | 0.46891 | 2347 | 601 | 9280 | 143.0 | no: window closes before WL15 |
| sine 50 GHz to 16.06, 26.06 ns, 250 ps | 0.35249 | 0.41173 | 0.12579 | 0.47095 | 0.39125 | 0.40871 | 0.12653 | 0.46901 | 1401 | 354 | 5818 | 84.5 | no: the same |
| the same, 20 ps elsewhere | 0.35236 | 0.41191 | 0.12578 | 0.47093 | 0.39128 | 0.40895 | 0.12640 | 0.46901 | 2622 | 317 | 8254 | 136.0 | diagnosis |
| the same, second window from 20 ns | 0.35236 | 0.41191 | 0.12578 | 0.47093 | 0.39130 | 0.40900 | 0.12652 | 0.46900 | 4873 | 969 | 14810 | 178.5 | diagnosis |
| the same, a third window 5 to 6.06 ns, 250 ps | 0.35248 | 0.41173 | 0.12579 | 0.47095 | 0.39125 | 0.40872 | 0.12652 | 0.46901 | 1915 | 505 | 7773 | 109.6 | diagnosis |
| the same, first window to 17.06 ns | 0.35249 | 0.41173 | 0.12579 | 0.47095 | 0.39124 | 0.40872 | 0.12653 | 0.46902 | 1887 | 487 | 7184 | 115.1 | diagnosis |
| the same, 2.5 ps elsewhere | 0.35234 | 0.41196 | 0.12578 | 0.47091 | 0.39128 | 0.40900 | 0.12561 | 0.46899 | 13127 | 318 | 31389 | 414.1 | diagnosis |
| sine 50 GHz to 16.3, 26.3 ns, 250 ps | 0.35249 | 0.41173 | 0.12579 | 0.47095 | 0.39125 | 0.40872 | 0.12561 | 0.46902 | 1631 | 418 | 6562 | 103.0 | within 0.31 ps of 2.5 ps |
| **sine 25 GHz to 16.32, 26.32 ns, 250 ps** | 0.35279 | 0.41182 | 0.12587 | 0.47137 | 0.39150 | 0.40882 | 0.12568 | 0.46943 | 995 | 252 | 4392 | 75.6 | **taken**: within 0.38 ps of 2.5 ps, 0.42 ps of 50 GHz |
| sine 12.5 GHz to 16.36, 26.36 ns, 250 ps | 0.35381 | 0.41219 | 0.12618 | 0.47268 | 0.39222 | 0.40922 | 0.12596 | 0.47113 | 670 | 155 | 3211 | 52.8 | no: acc_sae 25 +2.0 ps |
| corner every 20 ps over 15 to 16.32, 25 to 26.32 ns (PWL), 250 ps | 0.35269 | 0.41170 | 0.12581 | 0.47152 | 0.39127 | 0.40872 | 0.12563 | 0.46962 | 913 | 55 | 3545 | 56.4 | within 0.53 ps, model split +2.1 mV |
| the same grid as two pulse sources of 17 periods | 0.35269 | 0.41170 | 0.12581 | 0.47152 | 0.39127 | 0.40862 | 0.12565 | 0.46953 | 933 | 57 | 3614 | 56.0 | the same |
| corner every 40 ps (PWL), 250 ps | 0.35339 | 0.41248 | 0.12638 | 0.47176 | 0.39103 | 0.40934 | 0.12638 | 0.47105 | 631 | 60 | 2814 | 47.3 | no: acc_sae 25 +2.0 ps |

The buffered CLK crosses half the supply 0.18 ns after the source's corner, so the word line
comes at 16.07 and 26.12 ns, after the first windows had closed. The diagnosis rows show that
only the step over the word line's own edge moved wlen_wl 25, by 0.9 ps. The 100 GHz window
also shows the aliasing hazard: after the clock's corner ngspice took steps of 5, 10 and 20 ps,
each a multiple of the sine's half period, so the error estimate saw nothing until the next
breakpoint.

### model_column.sp (gaps in ns, splits in mV)

| deck | gap_early | split_early | gap_late | split_late | accepted | rejected | iterations | wall, s | result |
|---|---|---|---|---|---|---|---|---|---|
| `tran 10p 72n` (as it was) | 0.04995 | 74.747 | 0.09918 | 234.939 | 7460 | 0 | 18309 | 116.7 | not converged: split_early -4.4 mV at 5 ps |
| `tran 5p 72n` | 0.04854 | 70.331 | 0.09853 | 233.082 | 14660 | 0 | 34414 | 243.6 | not converged: split_early -1.45 mV at 2.5 ps |
| `tran 2.5p 72n` | 0.04813 | 68.882 | 0.09830 | 232.380 | 29060 | 0 | 66452 | 435.1 | converged: at most 0.38 mV and 0.11 ps from 1.25 ps |
| `tran 1.25p 72n` | 0.04802 | 68.500 | 0.09823 | 232.345 | 57860 | 0 | 130730 | 838.2 | finest |
| sine 25 GHz, 1.0 ns windows, 250 ps | 0.04840 | 69.809 | 0.09839 | 232.718 | 1933 | 423 | 7960 | 59.5 | no: split_early +0.93 mV from 2.5 ps, +1.31 from 1.25 ps |
| **sine 50 GHz, 0.7 ns windows, 250 ps** | 0.04809 | 68.905 | 0.09833 | 232.479 | 2339 | 510 | 9346 | 64.5 | **taken**: within 0.10 mV of 2.5 ps, 0.41 mV of 1.25 ps |
| corner every 20 ps over the same windows (PWL), 250 ps | 0.04921 | 72.853 | 0.09822 | 232.316 | 1567 | 110 | 5993 | 40.2 | no: split_early +4.0 mV |
| corner every 10 ps (PWL), 250 ps | 0.04819 | 69.230 | 0.09843 | 233.085 | 2133 | 108 | 7584 | 50.4 | within 0.71 mV of 2.5 ps |
| the same grid as four pulse sources of 18 periods | 0.04817 | 69.225 | 0.09839 | 232.959 | 2135 | 107 | 7602 | 58.0 | within 0.58 mV of 2.5 ps, 0.73 of 1.25 ps |

The word lines rise at x5.466 ns and SAE at x5.514 (early) and x5.566 ns (late), so the 0.7 ns
windows close 0.13 ns after the last timed edge.

### model_sense.sp (times in ns, offset in mV)

| deck | rise decide low | rise Q low | fall decide low | fall Q low | rise decide high | rise Q high | fall decide high | fall Q high | line_7 | line_0 | offset | accepted | rejected | iterations | wall, s | result |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| `tran 5p` (as it was) | 0.481396 | 0.567156 | 0.376217 | 0.499478 | 0.372417 | 0.454650 | 0.312476 | 0.431206 | 0.375382 | 0.642492 | 13.0077 | 11990 | 0 | 32443 | 213.7 | not converged: line_0 -3.1 ps at 2.5 ps |
| `tran 2.5p` | 0.481530 | 0.567156 | 0.376313 | 0.499534 | 0.372404 | 0.454522 | 0.312490 | 0.431191 | 0.374909 | 0.639388 | 13.0077 | 23710 | 0 | 59994 | 316.6 | converged: at most 0.82 ps from 1.25 ps |
| `tran 1.25p` | 0.481595 | 0.567149 | 0.376379 | 0.499597 | 0.372434 | 0.454497 | 0.312519 | 0.431204 | 0.374804 | 0.638568 | 13.0077 | 47150 | 0 | 112749 | 549.2 | finest |
| sine 10 GHz, bisection at 20 ps | 0.481155 | 0.566840 | 0.376099 | 0.499372 | 0.372410 | 0.454530 | 0.312449 | 0.431135 | 0.374664 | 0.641173 | 13.0077 | 4266 | 1231 | 18166 | 103.3 | no: line_0 +1.8 ps |
| sine 20 GHz, bisection at 20 ps | 0.481532 | 0.567138 | 0.376374 | 0.499599 | 0.372400 | 0.454501 | 0.312534 | 0.431231 | 0.374876 | 0.639133 | 13.0077 | 5959 | 1958 | 24532 | 198.9 | within 0.26 ps of 2.5 ps, 0.57 ps of 1.25 ps |
| sine 15 GHz, bisection at 40 ps | 0.481775 | 0.567413 | 0.376532 | 0.499777 | 0.372423 | 0.454545 | 0.312516 | 0.431227 | 0.374964 | 0.639588 | 12.9296 | 4726 | 1664 | 20705 | 128.3 | offset one halving (0.078 mV) low |
| **sine 15 GHz, bisection at 20 ps** | 0.481775 | 0.567413 | 0.376532 | 0.499777 | 0.372423 | 0.454545 | 0.312516 | 0.431227 | 0.374964 | 0.639588 | 13.0077 | 5123 | 1609 | 21489 | 117.2 | **taken**: within 0.26 ps of 2.5 ps, 1.02 ps of 1.25 ps (line_0) |
| corner every 20 ps over the same windows (PWL), bisection at 20 ps | 0.480725 | 0.566455 | 0.375720 | 0.498817 | 0.371841 | 0.454027 | 0.312146 | 0.430755 | 0.375665 | 0.640720 | 13.0077 | 6359 | 221 | 20205 | 110.8 | no: line_0 +1.3 ps |

line_7 is the same at both splits. The offset bisection reads only the latch's state at 2.3 ns,
and gives 13.0077 mV at 20, 5, 2.5 and 1.25 ps, so its twelve runs step at 20 ps with the
windows switched off (`alterparam window = 0`). They take 7,914 of the deck's 21,489 Newton
iterations. The 15 GHz sine is within 0.26 ps of the converged 2.5 ps deck, and line_0 is
1.02 ps from the 1.25 ps deck, where the 2.5 ps deck itself is 0.82 ps. A 20 GHz sine holds
line_0 within 0.57 ps of 1.25 ps for about 3,000 more iterations.

## Why the sines and not the grids

For the periphery and the column a grid of corners is about a fifth cheaper than the sine (3,614
against 4,392 and 7,602 against 9,346 iterations, about 12 s a run together) and meets the rule
too. The model's split, however, sums the timing parameters at 3.26 mV a ps, and the grids'
errors, each under 1 ps, fall in the same direction: with the grids the model's split at code 3
is 192.07 mV, 2.05 mV above the converged decks, and with the sines 190.77 mV, 0.75 mV above.
The sines are taken.

## Model parameters

As benches/model_vs_column.tcl derives them. The converged decks are the plain 5 ps
periphery, 2.5 ps column and 2.5 ps sense decks; the finest are 2.5, 1.25 and 1.25 ps. The
model's split is s_split x (t_line0 + 4 t_tap - t_wlen - t_decode - t_on) at code 3, the
recorded trim code at tt.

| parameter | as it was | converged | finest | taken | grids (not taken) |
|---|---|---|---|---|---|
| t_clk_acc, ns | 0.37377 | 0.372265 | 0.371865 | 0.372145 | 0.37198 |
| t_wlen, ns | 0.411155 | 0.41065 | 0.410505 | 0.41032 | 0.41016 |
| t_decode, ns | 0.12624 | 0.12584 | 0.12572 | 0.125775 | 0.12573 |
| t_line0, ns | 0.47284 | 0.47066 | 0.470045 | 0.4704 | 0.470525 |
| t_tap, ns | 0.0381586 | 0.0377827 | 0.0376806 | 0.0378034 | 0.0378034 |
| s_split, mV/ns | 3253.95 | 3258.88 | 3263.19 | 3255.85 | 3260.33 |
| t_on, ns | 0.0269788 | 0.0269933 | 0.0270283 | 0.0269266 | 0.0269375 |
| v_offset, mV | 13.0077 | 13.0077 | 13.0077 | 13.0077 | 13.0077 |
| t_sense_ref, ns | 0.481396 | 0.48153 | 0.481595 | 0.481775 | 0.481775 |
| tau_sense, ns | 0.0786117 | 0.0787178 | 0.078743 | 0.0788808 | 0.0788808 |
| t_out, ns | 0.0839965 | 0.083872 | 0.0838085 | 0.08388 | 0.08388 |
| model split at code 3, mV | 198.82 | 190.02 | 187.68 | 190.77 | 192.07 |

Note that the model's split is not itself within 1 mV at the converged steps: it moves by
2.3 mV from the converged to the finest decks, 1.1 mV from the periphery and 1.3 mV from
t_tap, whose line_0 moved 0.82 ps. Its thin end is far away (the row's minimum is 90 mV).

## model_vs_column on the changed decks

`signoff sim signoff/clinch.toml model_vs_column --corner tt -j 1`, into /work/runs/h2/base
(decks as they were) and /work/runs/h2/final (changed decks). The WLEN fault ran the same
command in a clone of the project with the changed decks and
tests/faults/wlen_driver_narrow.patch applied, after `make netlists` (/work/runs/h2/fault).

| figure | as it was | changed decks | WLEN fault |
|---|---|---|---|
| trim_code | 3 | 3 | 3 |
| t_clk_acc, ns | 0.37377 | 0.372145 | 0.372145 |
| t_wlen, ns | 0.411155 | 0.41032 | 0.47529 |
| t_decode, ns | 0.12624 | 0.125775 | 0.15677 |
| t_line0, ns | 0.47284 | 0.4704 | 0.47039 |
| t_tap, ns | 0.0381586 | 0.0378034 | 0.0378034 |
| s_split, mV/ns | 3253.95 | 3255.85 | 3255.85 |
| t_on, ns | 0.0269788 | 0.0269266 | 0.0269266 |
| v_offset, mV | 13.0077 | 13.0077 | 13.0077 |
| t_sense_ref, ns | 0.481396 | 0.481775 | 0.481775 |
| tau_sense, ns | 0.0786117 | 0.0788808 | 0.0788808 |
| t_out, ns | 0.0839965 | 0.08388 | 0.08388 |
| model_read_failures | 0 | 0 | 2 |
| model_split_mv (row model_split_at_code, at least 90) | 198.82 | 190.77 | 0.00, fails |
| column_split_mv | 225.07 | 225.07 | -6.18 |
| column_t_access_ns | 1.4343 | 1.4343 | 1.4587 |
| split_error_pct (row model_split, at most 25) | 11.664 | 15.241 | not printed |
| model_t_access_ns | 1.4560 | 1.4540 | not printed |
| access_error_pct (row model_agreement, at most 15) | 1.514 | 1.374 | not printed |
| model_periphery, s | 131.0 | 72.5 | 65.6 |
| model_column, s | 113.8 | 62.6 | 57.4 |
| model_sense, s | 149.2 | 127.8 | 125.6 |
| read_path, s | 208.9 | 267.1 | 213.7 |
| whole run | 10 min 4.5 s | 8 min 52.1 s | 7 min 43.8 s |

The block decks take 263 s against 394 s. read_path is unchanged, and its 267 s came with more
runs sharing the machine. The model's split moves 8 mV lower with the converged decks, so its
error against read_path grows from 11.7 to 15.2%. Note that read_path's own split is read at
its 20 ps grid, which D16 found high by 3.4 mV at fs and 10.8 mV at ff.
