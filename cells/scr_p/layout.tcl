# cells/scr_p/layout.tcl -- layout of scr_p (Magic Tcl; run by
# harness/signoff.tcl inside magic -dnull under timeout).
#
# Devices and how each is drawn (harness/magic/scr_core.tcl):
#   Xq_pnp  pnp_05v5_W3p40L3p40 x m_pnp  Magic's device generator
#           (magic::gencell sky130::sky130_fd_pr__pnp_05v5_W3p40L3p40,
#           ny = m_pnp), which places the kit's fixed device layout
#           sky130_fd_pr__rf_pnp_05v5_W3p40L3p40 as it is (the foundry's
#           s8rf_pnp5x: rule x.25 allows the pnp marker only there).  Its
#           collector, the local substrate with the cells' p+ rings, lies
#           under a SUBCUT marker: the trigger node ptrig; an n-well ring on
#           nw around it cuts the surface p-well to VSS.  Metal1 straps with
#           mcon rows on the cells' li-only base and collector rings.
#   Xq_npn  npn_05v5_W1p00L1p00 x m_npn  Magic's device generator, the
#           kit's fixed layout sky130_fd_pr__rf_npn_05v5_W1p00L1p00 as a
#           4 x 4 array at the kit's 7.03 um pitch (each cell its own deep
#           n-well tub, the model card's device).
#   Xr_nw, Xr_pw  res_xhigh_po_5p73, l = l_rshunt: Magic's sky130 generator
#           (magic::gencell, with its own p+ guard ring).
# No kit file is copied: the generator reads the fixed cells from $PDK_ROOT
# and Magic's GDS writer copies them from the kit's GDS.
# Why the SCR topology is legal (no pnp marker in deep n-well, dnwell.4;
# the marker only in the kit's PNP cell, x.25) and honest, the candidates
# weighed and its modelling limit (the substrate resistance from ptrig to
# vss): cells/scr_p/NOTES.md and the header of harness/magic/scr_core.tcl.
# Guard ring: closed psubdiff tap ring 0.5 um wide (licon ring, li and
#   metal1 over it), 1.5 um outside the contents (the NPN array's n-well
#   edge, the PNP region, resistors), tied to vss (pin on its metal1).
#   Tap choice: continuous psubdiffcont/mcon ring, no gaps, so the ring is
#   a low-resistance vss collector all round.
# Sizes: m of Xq_pnp and Xq_npn, l of Xr_nw and Xr_pw, and the BJT models,
# from the netlist cells/scr_p/scr_p.spice evaluated over build/params.tcl
# (cell_devices, harness/magic/sizes.tcl).
source [file join $::env(ETRIX_ROOT) harness magic draw.tcl]
source [file join $::env(ETRIX_ROOT) harness magic scr_core.tcl]
newtop scr_p
set bb [scr_core [cell_devices scr_p scr_p] an nw ptrig cat]
guard_ring $bb 1.5 0.5 vss
finish scr_p
