# harness/magic/extract_gds.tcl -- fresh Magic: read the GDS the flow
# wrote, extract it, write an LVS netlist (and with ETRIX_PEX=1 a netlist
# with parasitic capacitances), and dump the flattened read-back as .mag
# text for the guard-ring check.  Env: ETRIX_GDS ETRIX_CELL ETRIX_PEX.
drc off
gds read $::env(ETRIX_GDS)
set cell $::env(ETRIX_CELL)
load $cell
select top cell
extract all
ext2spice lvs
ext2spice -o $cell.spice
if {[info exists ::env(ETRIX_PEX)] && $::env(ETRIX_PEX)} {
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice extresist off
    ext2spice -o ${cell}_pex.spice
}
# flattened copy for the geometric checks
flatten ${cell}_flat
load ${cell}_flat
select top cell
puts "BBOX [box values]"
save ${cell}_flat
puts "EXTRACT_DONE"
quit -noprompt
