# make checker's recipe on a short case, run by make test: the checker_short bench writes
# two words and reads them back, and no row of the limits names it
include = "signoff/clinch.limits.toml"
name = "checker_short"

[library]
cells = ["st8t_half_plain", "st8t_half_st", "precharge_eq", "write_driver", "sense_amp", "row_decoder", "delay_line", "ctrl"]
schematic = "build/netlist/{cell}.spice"

[[cell]]
name = "column"
layout = "build/layout/column.gds"
schematic = "build/netlist/column_full.spice"

[[bench]]
name = "checker_short"
deck = "tests/cases/checker_short.sp"
