# Bit column layout
# Run from build/layout: magic -dnull -noconsole -rcfile <kit magicrc> ../../layout/column.tcl

set here [file dirname [file normalize [info script]]]
source $here/array.tcl
source $here/periphery.tcl

# stack the blocks: write driver and sense amplifier, 16 rows, precharge
cellname create column
load column
set top [periphery::draw_bottom 0]
set top [array::draw $top]
set top [periphery::draw_top $top]
puts "column: 5.0 x $top um"

# order the ports as the column's .subckt
set order {}
for {set row 0} {$row < 16} {incr row} { lappend order WL$row }
lappend order PCH_B WDEN D SAE Q VDDC VDD VSS
set index 1
foreach name $order {
    if {[catch {findlabel $name; port $name make $index} message]} {
        puts "column: no port label $name ($message)"
        quit -noprompt
        exit 1
    }
    incr index
}

# write the GDS for signoff and a flat copy for the rule script
save column
gds write column.gds
flatten column_flat
load column_flat
save column_flat
puts "column: column.gds and column_flat.mag written"
quit -noprompt
