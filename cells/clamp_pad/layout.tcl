# cells/clamp_pad/layout.tcl -- layout of clamp_pad: the PS/NS half
# (Xdet_p, Xscr_p, Xstr_p, Xd_ns) and the PD pad diode Xd_pd in a top row,
# the ND half (Xstr_n, the blocking diode Xblk_n, Xscr_n, Xdet_n) in a
# bottom row, metal3 buses between the rows.  Xd_pd sits in the top row
# because the blocking diode made the bottom row the wider one (every um
# of the wider row is paid over the whole height: the area row).
# Which net each instance pin goes to is read from cells/clamp_pad/
# clamp_pad.spice (rendered with build/params.tcl), so the layout follows
# the netlist; only the placement is chosen here.
#
# Devices drawn here:
#   Xd_ns  diode_pw2nd_05v5, area_dio / perim_dio (a square of side
#          perim_dio/4, checked against area_dio), and Xd_pd
#          diode_pd2nw_05v5 as nstr_pd stripes of w_pd x l_pd (a generator
#          nx array sharing the n+ tap columns between stripes; netgen adds
#          the stripes' area and perimeter to the netlist's area_pd /
#          perim_pd): Magic's sky130 generators, each wrapped in a small
#          helper cell with its own closed p+ tap ring (vss) and pins;
#          netgen flattens the helper.  Why stripes: analysis/design.tcl.
# All other devices are in the child cells, built in this Magic run by
# sourcing their own layout scripts (see their headers: the BJTs are the
# kit's fixed device layouts, R/C/MOS/diodes parameterised devices, all
# from Magic's device generators) and placed as instances.  No kit macro
# (standard cell, IO cell) is used.  Each SCR keeps its own closed p+ guard ring (and scr_n its
# n+ ring to the anode).
# Routing (harness/magic/assemble.tcl): one metal3 bus per net between the
#   rows; metal2 stubs/drops beside each child of the top row, metal4
#   climbs for the bottom row.  Pins: on the buses at their left end.
source [file join $::env(ETRIX_ROOT) harness magic draw.tcl]
source [file join $::env(ETRIX_ROOT) harness magic assemble.tcl]
clamp_build clamp_pad {
    {bottom {Xdet_p Xscr_p Xstr_p Xd_ns Xd_pd}}
    {top    {Xstr_n Xblk_n Xscr_n Xdet_n}}
}
finish clamp_pad
