# clinch-array build

PDK_ROOT ?= /opt/pdk
PDK      ?= ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS_SP := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
MAGICRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
BUILD    := build
comma    := ,
export PDK_ROOT PDK
export TMPDIR ?= /tmp

LEAVES   := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix $(BUILD)/netlist/,$(addsuffix .spice,$(LEAVES)))
SEQ_PORTS := clk rst_n en we a d acc rd wr aq dq

COLUMN_LEAVES := st8t_half_plain st8t_half_st precharge_eq write_driver sense_amp

PYTHON ?= python3

.PHONY: trim datasheet-plots seq-bench seq-flow crossings all netlists schematics periph-plots block-current seq cosim levels layout rules test checker march clean
all: netlists seq cosim levels layout

netlists: $(NETLISTS)

# netlist each leaf as a live .subckt
$(BUILD)/netlist/%.spice: xschem/%.sch
	@mkdir -p $(BUILD)/netlist $(BUILD)/xschem-home/.xschem
	HOME=$(abspath $(BUILD)/xschem-home) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o $(BUILD)/netlist $<
	@grep -q '^\.subckt $*' $@ || { echo "netlist of $* has no live .subckt"; rm -f $@; exit 1; }

# the column's schematic for LVS: its level, the cell and the five leaves, no wire loads
$(BUILD)/netlist/column_full.spice: spice/column.sp spice/st8t_cell.sp $(addprefix $(BUILD)/netlist/,$(addsuffix .spice,$(COLUMN_LEAVES)))
	cat $^ > $@

# the drawn column: GDS for signoff, a flat copy for the rule script
layout: $(BUILD)/layout/column.gds $(BUILD)/netlist/column_full.spice
$(BUILD)/layout/column.gds: layout/column.tcl layout/array.tcl layout/periphery.tcl
	@rm -rf $(BUILD)/layout && mkdir -p $(BUILD)/layout
	cd $(BUILD)/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath layout/column.tcl) > column.log 2>&1 </dev/null; \
	  status=$$?; grep '^column:' column.log; \
	  grep -q '^column: column.gds and column_flat.mag written' column.log || { tail -20 column.log; exit 1; }; exit $$status

# two kit rules measured on the drawn column by the project's own script
rules: layout
	tclsh layout/rules.tcl $(BUILD)/layout/column_flat.mag

# regular leaves typed out by a script
schematics:
	python3 scripts/gen_schematics.py

# datasheet plots of the periphery: decks at tt, ss, ff, then the plot script
PERIPH_RUNS := $(BUILD)/signoff/periph-plots/spec/periph_timing
periph-plots: netlists
	signoff sim signoff/clinch.toml periph_timing --corner tt,ss,ff -j 2 --out $(BUILD)/signoff/periph-plots
	python3 scripts/plot_periph.py $(PERIPH_RUNS)/tt $(PERIPH_RUNS)/ss $(PERIPH_RUNS)/ff

# datasheet plots of the macro, after make trim (its steps are the split against TRIM): the
# runs that the plots read, then the plot scripts (matplotlib)
DATASHEET := $(BUILD)/datasheet
datasheet-plots: all
	@test -d $(BUILD)/trim_run/spec/trim || { echo "datasheet-plots: run make trim first"; exit 1; }
	signoff sim signoff/clinch.toml butterfly --corner tt,ss,ff,sf,fs --at vdd=1.08 -j 2 --out $(DATASHEET)/butterfly
	signoff sim signoff/clinch.toml read_path --corner ss --at vdd=1.08 --at temp=-40 -j 1 --out $(DATASHEET)/read_ss
	signoff sim signoff/clinch.toml sa_offset --corner tt --samples 40 -j 2
	signoff sim signoff/clinch.toml sa_offset --corner ss --samples 0 -j 1 --out $(BUILD)/signoff/sense_ss
	$(PYTHON) scripts/plot_datasheet.py butterfly $(DATASHEET)/butterfly
	$(PYTHON) scripts/plot_datasheet.py split $(BUILD)/trim_run
	$(PYTHON) scripts/plot_datasheet.py read $(DATASHEET)/read_ss/spec/read_path/ss_temp_-40.0_vdd_1.08
	$(PYTHON) scripts/plot_sense_amp.py
	$${PYTHON_EXE:-python3} scripts/plot_layout.py $(BUILD)/layout/column.gds doc/column_layout.png

# current of ctrl and the delay line gate by gate, at tt
block-current: netlists
	@mkdir -p $(BUILD)/split
	python3 scripts/split_supply.py $(BUILD)/netlist/ctrl.spice $(BUILD)/split/ctrl.spice
	python3 scripts/split_supply.py $(BUILD)/netlist/delay_line.spice $(BUILD)/split/delay_line.spice
	signoff sim scripts/periphery.toml block_current --corner tt -j 1 --out $(BUILD)/block_current
	grep -hE '^(ctrl|delay_line) ' $(BUILD)/block_current/spec/block_current/tt/run.log

# sequencer on kit standard cells, as transistors
seq: $(BUILD)/seq/seq.sp
$(BUILD)/seq/seq.sp: rtl/seq.sv scripts/synth_seq.tcl scripts/seq_spice.tcl
	@mkdir -p $(BUILD)/seq
	yosys -q -l $(BUILD)/seq.log -c scripts/synth_seq.tcl
	tclsh scripts/seq_spice.tcl $(BUILD)/seq/seq_mapped.json $(CELLS_SP) $@ $(SEQ_PORTS)

# sequencer and tester for d_cosim
cosim: $(BUILD)/cosim/checker.vvp $(BUILD)/cosim/march.vvp $(BUILD)/cosim/checker_short.vvp
CHECKER_SRC := benches/macro_checker_top.sv benches/macro_tester.sv rtl/seq.sv
$(BUILD)/cosim/checker.vvp: $(CHECKER_SRC)
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ -P macro_checker_top.ALGORITHM=0 $(CHECKER_SRC)
$(BUILD)/cosim/march.vvp: $(CHECKER_SRC)
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ -P macro_checker_top.ALGORITHM=1 $(CHECKER_SRC)
$(BUILD)/cosim/checker_short.vvp: $(CHECKER_SRC)
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ -P macro_checker_top.ALGORITHM=2 $(CHECKER_SRC)

# generated files, built again for signoff to compare with the committed ones
levels:
	tclsh scripts/gen_levels.tcl $(BUILD)/levels
	python3 scripts/gen_schematics.py $(BUILD)/schematics
	tclsh scripts/gen_power_up.tcl $(BUILD)/power_up
	tclsh scripts/gen_read_grid.tcl $(BUILD)/read_grid
	@mkdir -p $(BUILD)/trim
	tclsh scripts/write_codes.tcl trim/codes.csv $(BUILD)/trim/codes.sp

# project tests: tester, trim-code writer, sequencer netlister, rule script; then the rules on
# the column, the sequencer's bench, and make checker's recipe on two words, which must print
# both as they are read
test: all
	tclsh tests/run.tcl
	$(MAKE) rules
	$(MAKE) seq-bench
	$(MAKE) --no-print-directory checker CHECKER_CONFIG=tests/cases/checker_short.toml \
	    CHECKER_BENCH=checker_short CHECKER_OUT=$(BUILD)/checker_short > $(BUILD)/checker_short.txt 2>&1; status=$$?; \
	  cat $(BUILD)/checker_short.txt; [ $$status -eq 0 ] || exit 1; \
	  grep -q '^read word 0: Q = aaaa$$' $(BUILD)/checker_short.txt && \
	  grep -q '^read word 15: Q = 5555$$' $(BUILD)/checker_short.txt || \
	  { echo "make checker: the two words were not printed as read"; exit 1; }

# main job: checkerboard and inverse on the whole macro at typical; each word read is printed
# while the run goes on (the tester prints it to the run's log), then signoff sim's table.
# signoff refuses an --out folder that holds files of its own, so the log goes beside it.
CHECKER_CONFIG ?= signoff/clinch.toml
CHECKER_OUT    ?= $(BUILD)/checker
CHECKER_BENCH  ?= macro_checker
checker: all
	rm -rf $(CHECKER_OUT) $(CHECKER_OUT).log
	@signoff sim $(CHECKER_CONFIG) $(CHECKER_BENCH) --corner tt --at vdd=1.2 --at temp=25 -j 1 \
	    --out $(CHECKER_OUT) > $(CHECKER_OUT).log 2>&1 & pid=$$!; \
	  log=; while [ -z "$$log" ] && kill -0 $$pid 2>/dev/null; do sleep 1; \
	    log=$$(ls $(CHECKER_OUT)/spec/$(CHECKER_BENCH)/*/run.log 2>/dev/null | head -1); done; \
	  if [ -n "$$log" ]; then tail -n +1 -F --pid=$$pid $$log 2>/dev/null | grep --line-buffered '^read word'; fi; \
	  wait $$pid; status=$$?; cat $(CHECKER_OUT).log; exit $$status

# March C- on the whole macro at one corner (CORNER=ss and so on) at its own supply and
# temperature; the record is committed with the run that made it
CORNER ?= tt
march: all
	@mkdir -p records
	{ echo "March C- at $(CORNER), whole macro, sequencer and tester in d_cosim"; \
	  echo "run: signoff sim scripts/march.toml march --corner $(CORNER) -j 1, $$(date -u +%F)"; \
	  signoff sim scripts/march.toml march --corner $(CORNER) -j 1 --out $(BUILD)/march_$(CORNER) 2>&1; \
	  echo "exit status $$?"; } | tee records/march_$(CORNER).txt

# Crossed corners, outside CI: each block's shortest bench at slow and cold, fast and hot at
# low supply, and passives against transistors (scripts/crossings.toml); read_path holds the
# extracted column, as the rows that it judges are set on it
CROSSINGS = ss_cold,ff_hot_low,ss_bcs,ff_wcs
crossings: all
	@for b in snm retention sa_offset periph_timing column_read read_path; do \
	  signoff sim scripts/crossings.toml $$b --corner $(CROSSINGS) -j 2 \
	    --out $(BUILD)/crossings/$$b > $(BUILD)/crossings_$$b.log 2>&1; \
	  echo "$$b: exit status $$?"; \
	done

# sequencer: bench and reset test in Icarus, then place and route with timing
seq-bench:
	scripts/seq_bench.sh model/clinch_array.sv
seq-flow:
	scripts/seq_flow.sh

# Trim search with the mismatch guard at every process corner, then sa_offset at each recorded
# code's thinnest end, then the codes, codes.sp and the record. The record is written even
# when a corner fails, and the codes only when every corner has one. TRIM_SEED_JOBS sets how
# many seeds a corner runs at once. The record checks every sa_offset sample itself, so
# signoff's verdict on the sa_offset row is not taken here.
TRIM_CORNERS = tt,ss,ff,sf,fs
TRIM_SEED_JOBS = 1
TRIM_RUN = signoff sim scripts/trim.toml trim --corner $(TRIM_CORNERS) -j 5 --out $(BUILD)/trim_run
TRIM_OFFSET = signoff sim signoff/clinch.toml sa_offset --samples 40 -j 8
trim: all
	TRIM_SEED_JOBS=$(TRIM_SEED_JOBS) $(TRIM_RUN); status=$$?; \
	  for corner in $(subst $(comma), ,$(TRIM_CORNERS)); do \
	    summary=$(BUILD)/trim_run/spec/trim/$$corner/summary.txt; \
	    vdd=$$(sed -n 's/^thinnest_vdd: //p' $$summary 2>/dev/null); \
	    temp=$$(sed -n 's/^thinnest_temp: //p' $$summary 2>/dev/null); \
	    test -n "$$vdd" || { echo "trim: $$corner has no recorded code, so no sa_offset run"; continue; }; \
	    echo "trim: sa_offset at $$corner, $$vdd V, $$temp C"; \
	    $(TRIM_OFFSET) --corner $$corner --at vdd=$$vdd --at temp=$$temp \
	      --out $(BUILD)/trim_run/offset/$$corner > $(BUILD)/trim_run/offset_$$corner.log 2>&1; \
	    tail -3 $(BUILD)/trim_run/offset_$$corner.log; \
	  done; \
	  tclsh scripts/trim_record.tcl $(BUILD)/trim_run "$(TRIM_RUN)" "$(TRIM_OFFSET)" $(subst $(comma), ,$(TRIM_CORNERS)) || exit 1; \
	  exit $$status

clean:
	rm -rf $(BUILD)
