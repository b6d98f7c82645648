# cells/clamp_pwr/layout.tcl -- layout of clamp_pwr: instances of det_rc_hi,
# scr_p and dstring_k<k> (k from build/params.tcl) in one row, routed by
# script.  Which net each instance pin goes to is read from
# cells/clamp_pwr/clamp_pwr.spice (rendered with build/params.tcl), so the
# layout follows the netlist; only the placement is chosen here.
#
# Devices: none drawn here; the children are built in this Magic run by
# sourcing their own layout scripts (cells/*/layout.tcl: the BJTs are the
# kit's fixed device layouts and R/C/MOS/diodes Magic's parameterised
# devices, all placed by Magic's device generators, see their headers) and
# placed as instances.  No kit macro (standard cell, IO cell) is used.
# Routing (harness/magic/assemble.tcl): children in a row, bottoms aligned;
# one metal3 bus per net below the row; metal2 stubs and drops in 0.9 um
# columns beside each child.  scr_p's closed p+ guard ring (vss) is the
# SCR's ring here too.  Pins: on the buses at their left end.
source [file join $::env(ETRIX_ROOT) harness magic draw.tcl]
source [file join $::env(ETRIX_ROOT) harness magic assemble.tcl]
clamp_build clamp_pwr {
    {bottom {Xdet Xscr Xstr}}
}
finish clamp_pwr
