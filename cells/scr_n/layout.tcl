# cells/scr_n/layout.tcl -- layout of scr_n (Magic Tcl; run by
# harness/signoff.tcl inside magic -dnull under timeout).
#
# The same core as scr_p (harness/magic/scr_core.tcl: the kit's fixed PNP
# and NPN layouts placed by Magic's device generators, the PNP region
# under SUBCUT inside an n-well ring, the resistors from the generator);
# only the net names differ: the trigger is the n-well node 'ntrig' (PNP
# base = NPN collector), 'pw' the local p-substrate under the SUBCUT
# marker (PNP collector = NPN base).  See cells/scr_p/layout.tcl for the
# devices and cells/scr_p/NOTES.md for the topology and its modelling
# limit (the substrate resistance from 'pw' to vss).
# Rings (inner to outer):
#   p+ guard ring: closed psubdiff tap ring 0.5 um, 1.5 um outside the
#     contents, tied to vss (same as scr_p);
#   n+ ring: closed n-well ring 1.3 um wide with a 0.5 um n+ tap
#     (nsubdiff, licon/li/mcon/metal1) 2.2 um outside the p+ ring where
#     the NPN array is near (right, top, bottom), so the n-well stays
#     4.6 um (> 4.5 rule) from its deep n-well, and 0.5 um outside it on
#     the left, 17 um from that tub; tied to the anode 'an' by a metal2
#     bridge over the p+ ring.  It collects electrons injected into the
#     substrate near the anode side.
source [file join $::env(ETRIX_ROOT) harness magic draw.tcl]
source [file join $::env(ETRIX_ROOT) harness magic scr_core.tcl]
newtop scr_n
set bb [scr_core [cell_devices scr_n scr_n] an ntrig pw cat]
set gr [guard_ring $bb 1.5 0.5 vss]
lassign $gr x1 y1 x2 y2
set d 2.2; set wn 1.3
# left side: the NPN tub is 17 um away there, so the ring keeps only
# 0.5 um from the p+ ring (it saves 1.7 um of clamp_pad's width)
set dl 0.5
set nx1 [expr {$x1-$dl-$wn}]; set ny1 [expr {$y1-$d-$wn}]
set nx2 [expr {$x2+$d+$wn}]; set ny2 [expr {$y2+$d+$wn}]
ring nwell $nx1 $ny1 $nx2 $ny2 $wn
set i 0.4
tapring nsubdiff nsubdiffcont [expr {$nx1+$i}] [expr {$ny1+$i}] [expr {$nx2-$i}] [expr {$ny2-$i}] 0.5
# bridge from the 'an' net (the strap from r_nw's top head to the PNP
# emitters, ::scr_an_bridge from scr_core: a point and a height free of
# metal2 from there to the left edge) to the n+ ring's left side, metal2
lassign $::scr_an_bridge xa ya
set xr [expr {$nx1+$i+0.25}]
via1 $xr $ya
hwire metal2 $ya $xr $xa 0.5
finish scr_n
