* scr_pv -- scr_p with its n-well on the supply: the PS SCR of the pad
*   pair (pad to VSS), two kit BJTs cross-coupled in metal, no n-well shunt
*
* Function: the same two kit devices and metal loop as scr_p (see
*   cells/scr_p/scr_p.spice): p+ (an = pad) / n-well (nw) / p-substrate
*   (ptrig) -> metal -> p-base (ptrig) / n+ (cat).  Here the n-well, the
*   PNP base and the NPN collectors, is a pin that clamp_pad ties to VDD,
*   and scr_p's n-well shunt r_nw is left out (it would be a resistor from
*   the pad to VDD).  So the PNP's emitter junction is a second PD pad
*   diode (pad -> VDD), whose collector current goes into the trigger
*   node: in a PS zap the current that charges an unpowered VDD through it
*   also triggers the NPN, and the NPN's collector pulls VDD (the SCR's
*   n-well, with whatever decoupling sits on it) down instead of letting
*   the pad follow VDD up (the PSC100 case: analysis/handover.tcl,
*   cells/scr_pv/NOTES.md).  With VDD powered the n-well is held at the
*   supply: the pair cannot latch while the pad stays below VDD + 0.6 V.
* Pins: an   anode (the pad)
*       cat  cathode (top of the holding diode string)
*       ptrig p-trigger node = PNP collector = NPN base (local substrate
*             under a SUBCUT marker, and the NPN p-bases)
*       nw   PNP n-well base = NPN collector (deep n-well): VDD in clamp_pad
*       vss  p-substrate (NPN substrate terminal, resistor body)
* Sizing: as scr_p (m_pnp, m_npn, l_rshunt); r_pw is the NPN's
*   base-emitter shunt and sets the trigger current as in scr_p.
* Layout (cells/scr_pv/layout.tcl): scr_p's drawing (harness/magic/
*   scr_core.tcl) with r_nw and its two wires left out; the same fixed kit
*   BJT layouts, SUBCUT region, n-well ring and closed p+ guard ring.
* Modelling limits: those of scr_p (the BJT models' current range; the
*   substrate resistance R_sub from ptrig to vss, added by every bench at
*   the substrate corners of spec/substrate.tcl with scr_p's values: the
*   PNP region is drawn the same).
.subckt scr_pv an cat ptrig nw vss
Xq_pnp ptrig nw an sky130_fd_pr__pnp_05v5_W3p40L3p40 m={m_pnp}
Xq_npn nw ptrig cat vss {npn_dev} m={m_npn}
Xr_pw ptrig cat vss sky130_fd_pr__res_xhigh_po_5p73 l={l_rshunt}
.ends scr_pv
