* scr_p -- p-type substrate-triggered SCR (pad to VSS), two kit BJTs
*   cross-coupled in metal
*
* Function: p+ (an) / n-well (nw) / p-substrate (ptrig) -> metal ->
*   p-base (ptrig) / n+ (cat).  The PNP is the kit's vertical pnp_05v5
*   (p+ emitter on an, n-well base nw, collector = the p-substrate under
*   it, tapped by a p+ grid = the p-trigger of the STSCR paper, section
*   II-A); the NPN is the kit's npn_05v5 in its deep-n-well tub (collector
*   nw, base = isolated p-base ptrig, emitter cat).  Metal ties the PNP's
*   collector taps to the NPN bases and the NPN collectors to the PNP's
*   n-well: trigger current pushed into ptrig turns the NPN on, its
*   collector pulls the PNP base down, the PNP feeds ptrig: the pair
*   latches.
* Pins: an   anode (pad or VDD)
*       cat  cathode (top of the holding diode string, or VSS when k=0)
*       ptrig p-trigger node = PNP collector = NPN base (local substrate
*             under a SUBCUT marker, and the NPN p-bases)
*       nw   PNP n-well base = NPN collector (deep n-well)
*       vss  p-substrate (NPN substrate terminal, resistor bodies)
* Sizing: m_pnp emitters of 3.40x3.40 um and m_npn emitters of 1x2 um
*   (npn_dev: sky130_fd_pr__npn_05v5_W1p00L2p00; the kit models 1x1 and 1x2
*   um NPN emitters: 8 of 1x2 give the emitter area of 16 of 1x1 with half
*   the deep-n-well tubs, whose junction current was the largest term of
*   clamp_pad's 125 C power-up, analysis/design.tcl).  r_nw / r_pw are the
*   base-emitter shunts; drawn as res_xhigh_po_5p73 so that their value
*   is set, extracted and LVS-checked, not guessed.  The shunt on ptrig
*   sets the trigger current the detector must deliver (about Vbe/r_pw)
*   and keeps the NPN off against small glitches.
* Layout (cells/scr_p/layout.tcl, harness/magic/scr_core.tcl): both BJTs
*   are the kit's fixed device layouts placed by Magic's device generators
*   (the PNP as sky130_fd_pr__rf_pnp_05v5_W3p40L3p40, its p+ collector
*   rings under a SUBCUT marker, inside an n-well ring on nw that cuts the
*   surface p-well to VSS; the NPNs as a 2 x 4 array of
*   sky130_fd_pr__rf_npn_05v5_W1p00L2p00), resistors from Magic's sky130
*   generator; metal straps on the fixed cells' li-only rings; closed p+
*   guard ring to vss around the NPN tubs, the PNP region and the local
*   substrate.
* Modelling limits (in every report):
*   - The BJT models are valid for 0.01-10 uA/um^2 only: at ESD currents
*     this is a qualitative two-transistor SCR model, not a calibrated one.
*   - The local substrate under the SUBCUT marker (ptrig) is not cut from
*     the rest of the p-substrate: under the n-well ring a bulk substrate
*     resistance R_sub from ptrig to vss lies in parallel with r_pw in
*     silicon.  Neither extraction nor LVS sees it, so this netlist (the
*     one LVS compares) has no card for it; every bench adds it at the
*     substrate corners of spec/substrate.tcl (harness/lib.tcl sub_netlist:
*     by hand before layout, extracted after; cells/scr_p/NOTES.md).
.subckt scr_p an cat ptrig nw vss
Xq_pnp ptrig nw an sky130_fd_pr__pnp_05v5_W3p40L3p40 m={m_pnp}
Xq_npn nw ptrig cat vss {npn_dev} m={m_npn}
Xr_nw an nw vss sky130_fd_pr__res_xhigh_po_5p73 l={l_rshunt}
Xr_pw ptrig cat vss sky130_fd_pr__res_xhigh_po_5p73 l={l_rshunt}
.ends scr_p
