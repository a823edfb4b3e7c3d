# Sequencer synthesis onto sg13g2_stdcell
# Run as: yosys -c scripts/synth_seq.tcl (PDK_ROOT set, build/seq written)
yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out build/seq
file mkdir $out

# read and elaborate
read_slang rtl/seq.sv --top seq
hierarchy -check -top seq
synth -top seq -flatten

# map flops and gates
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean
hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge
stat -liberty $liberty

write_verilog -noattr $out/seq_mapped.v
write_json $out/seq_mapped.json
