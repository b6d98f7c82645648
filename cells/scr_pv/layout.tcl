# cells/scr_pv/layout.tcl -- layout of scr_pv, the PS SCR of clamp_pad
# (Magic Tcl; run by harness/signoff.tcl inside magic -dnull under
# timeout, and sourced by clamp_pad's assembly).
#
# scr_pv is scr_p without the n-well shunt r_nw: its n-well (pin nw) goes
# to VDD in clamp_pad (why: cells/scr_pv/NOTES.md).  So it is drawn by the
# same core as scr_p (harness/magic/scr_core.tcl: the kit's fixed PNP and
# NPN layouts from Magic's device generators, the SUBCUT trigger region
# inside its n-well ring, metal straps, r_pw from Magic's sky130
# generator) with the core's last argument rnw = 0: r_nw, its metal2
# strap to the emitters and its metal3 line to the collector mesh are not
# drawn; every other shape, the pins and the cell's outline are scr_p's.
# Guard ring: scr_p's, a closed psubdiff tap ring 0.5 um wide, 1.5 um
#   outside the contents, tied to vss.
# Sizes: m of Xq_pnp and Xq_npn, l of Xr_pw, and the BJT models, from the
# netlist cells/scr_pv/scr_pv.spice evaluated over build/params.tcl
# (cell_devices, harness/magic/sizes.tcl).
foreach f {draw.tcl scr_core.tcl} { source [file join $::env(ETRIX_ROOT) harness magic $f] }
newtop scr_pv
guard_ring [scr_core [cell_devices scr_pv scr_pv] an nw ptrig cat] 1.5 0.5 vss
finish scr_pv
