# clinch-array

clinch-array is a 16-word by 16-bit synchronous SRAM hard macro on IHP SG13G2, for the scratch
buffers of a processor or an accelerator. It uses the kit's sg13_lv MOS devices only, runs from
one supply of 1.08 to 1.32 V over -40 to 125 C, and reads in 5 ns or less at the slow corner.
The bit cell is a Schmitt-trigger 8T cell: a plain inverter cross-coupled with a Schmitt-trigger
inverter, whose raised trip point guards the stored state during a read. Sense enable comes from
a tapped delay line set by a 3-bit trim code that is chosen per process corner at the factory.

## Block diagram

```
 CLK RST_N EN WE A D                                   TRIM[2:0]
   |   |    |  |  | |                                      |
 +-v---v----v--v--v-v--+ ACC,RD,WR  +-----------+  DL_IN  +v-------------+
 | seq  (SystemVerilog)|----------->| ctrl      |-------->| delay_line   |--SAE-+
 | input flops, ACC    | AQ[3:0]    | PCH_B,    |<--SAE---| 8 taps + mux |      |
 +---------------------+ DQ[15:0]   | WLEN,WDEN |         +--------------+      |
        |AQ      |DQ                +-----------+                               |
 +------v------+ |            PCH_B, WDEN |                                     |
 | row_decoder | |   +--------------------v-------------------------------------v--+
 | 2x(2:4) pre | +-->| column x16: precharge_eq | 16 x st8t_cell | write_driver |    |
 | wl_driver   |     |             BL/BLB ------------------------> sense_amp -> Q |
 +-----WL[15:0]----->+ (WL runs across all 16 columns)                              |
                     +--------------------------------------------------------------+
```

One word is one row and each bit is one column, so every access opens all 16 columns. The clock's
high phase is the access and its low phase restores the bit lines.

RESULTS_TABLE

## Quick start

You need the tools of this machine's image (ngspice 45, xschem, Yosys with read_slang, Icarus
Verilog, Tcl with tcllib) and the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`. `.ci/run` installs
the Debian packages it uses.

Run the main job, the whole macro at typical writing and reading the checkerboard and its inverse:

```
make all && signoff sim signoff/clinch.toml macro_checker --corner tt
```

It prints `bits_correct` (of 512 reads) and `bits_written` (storage nodes probed after each
write pass). Run the tests, the command that CI calls:

```
make test
```

## Sign-off

The project is judged by `signoff`, the machine's sign-off command (`signoff help`), which this
project needs and does not contain. CI runs `signoff run signoff/clinch.toml`. Only a last line
of SIGNOFF PASS is signed off. SIGNOFF_VERDICT

What is not met or not built yet is listed in signoff/pending, which CI prints.

RUN_TIMES

## Layout of the tree

| folder | contents |
|---|---|
| xschem/ | leaf schematics; `make netlists` writes build/netlist/*.spice |
| spice/ | levels above the leaves: st8t_cell, column and array (typed out by scripts/gen_levels.tcl), clinch_core, clinch_array |
| rtl/ | the access sequencer in SystemVerilog |
| benches/ | ngspice decks that signoff runs, the pattern tester for d_cosim |
| trim/ | trim codes per process corner; codes.sp is written by scripts/write_codes.tcl from codes.csv |
| scripts/ | synthesis and netlisting of the sequencer, generators, plots |
| signoff/ | the configuration, the locked limits copy and the pending list |
| tests/ | the project's own tests (tests/run.tcl) and their cases |
| docs/ | datasheets of the blocks, the review table, design notes, plots |
