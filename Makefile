# clinch-array build

PDK_ROOT ?= /opt/pdk
PDK      ?= ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
BUILD    := build

LEAVES   := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix $(BUILD)/netlist/,$(addsuffix .spice,$(LEAVES)))

export PDK_ROOT PDK

.PHONY: all netlists clean
all: netlists

netlists: $(NETLISTS)

# netlist each leaf as a live .subckt
$(BUILD)/netlist/%.spice: xschem/%.sch
	@mkdir -p $(BUILD)/netlist $(BUILD)/xschem-home/.xschem
	HOME=$(abspath $(BUILD)/xschem-home) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o $(BUILD)/netlist $<
	@grep -q '^\.subckt $*' $@ || { echo "netlist of $* has no live .subckt"; rm -f $@; exit 1; }

clean:
	rm -rf $(BUILD)
