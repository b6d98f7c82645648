# harness/magic/extract_gds.tcl -- fresh Magic: read the GDS the flow
# wrote, extract it, write an LVS netlist (and with ETRIX_PEX=1 a netlist
# with parasitic capacitances; with ETRIX_RC=1 an R+C netlist of the
# flattened cell), and dump the flattened read-back as .mag
# text for the guard-ring check.  Env: ETRIX_GDS ETRIX_CELL ETRIX_PEX ETRIX_RC
# ETRIX_WELLPTS (with ETRIX_RC; needs getnode.tcl beside this script).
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
# Full RC extraction (ETRIX_RC=1, the clamp cells) on the flattened
# read-back: extresist turns every signal net into its resistor network
# (metal, contacts, diffusion and well sheet resistance from the kit's
# Magic tech), ext2spice adds every coupling C.  The substrate net vss is
# left lumped (extresist ignore vss): the benches treat the substrate as
# one node before layout too, and its tap-ring network alone was 23000
# resistors.
if {[info exists ::env(ETRIX_RC)] && $::env(ETRIX_RC)} {
    extract all
    # ETRIX_WELLPTS (a points file 'id x_um y_um' beside this script, from
    # harness/klayout/wells.py): the node of the well under each point,
    # written to ${cell}_wellnodes.txt ('id nodename', 'id -' for none)
    if {[info exists ::env(ETRIX_WELLPTS)] && $::env(ETRIX_WELLPTS) ne ""} {
        source [file join [file dirname [info script]] getnode.tcl]
        etrix_getnodes $::env(ETRIX_WELLPTS) ${cell}_wellnodes.txt
    }
    ext2sim labels on
    ext2sim
    extresist tolerance 10
    extresist ignore vss
    # Two ports on one net (clamp_pad_k0 on the marker-free copy: the
    # metal short joins cat_n to pad): the .ext names the net once ('node'
    # line, here cat_n) and the other port only by 'equiv'.  extresist
    # reads each 'port' line as a net of its own, and the alias gets no
    # location from the .nodes file: resistance extraction then searches
    # the layout at the plane's edge and Magic 8.3 ends in a segmentation
    # fault.  Ignoring the alias leaves the net extracted once under its
    # 'node' name; ext2spice ties the alias port into that network at the
    # alias's own label.
    set ef [open ${cell}_flat.ext]; set et [read $ef]; close $ef
    set enodes {}
    foreach {- n} [regexp -all -inline -line {^node "([^"]+)"} $et] { lappend enodes $n }
    foreach {- n} [regexp -all -inline -line {^port "([^"]+)"} $et] {
        if {$n ni $enodes && [regexp -line "^equiv \"(\[^\"\]+)\" \"[string map {[ \\[ ] \\] . \\.} $n]\"" $et -> canon]} {
            puts "RC_ALIAS_PORT $n $canon"
            extresist ignore $n
        }
    }
    extresist all
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice extresist on
    ext2spice -o ${cell}_rc.spice
    puts "RC_DONE"
}
puts "EXTRACT_DONE"
quit -noprompt
