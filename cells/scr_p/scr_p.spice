* scr_p -- p-type substrate-triggered lateral SCR (pad to VSS)
*
* Function: p+ (an) / n-well (nw) / isolated p-well (ptrig) / n+ (cat).
*   The pnp_05v5 is the p+/n-well/p-well half, the npn_05v5 the
*   n-well/p-well/n+ half; the two cross-couple through nw and ptrig.
*   Trigger current pushed into ptrig (the NPN base) turns the pair on.
* Pins: an   anode (pad or VDD)
*       cat  cathode (top of the holding diode string, or VSS when k=0)
*       ptrig p-trigger node = NPN base = isolated p-well
*       nw   n-well = PNP base = NPN collector (deep n-well)
*       vss  p-substrate (NPN substrate terminal, resistor bodies)
* Sizing: m_pnp emitters of 3.40x3.40 um and m_npn emitters of 1x1 um
*   (the only two emitter sizes the kit models).  r_nw / r_pw are the
*   base-emitter shunts that the well spreading resistance gives in a
*   real lateral SCR; here they are drawn as res_xhigh_po_5p73 so that
*   their value is set, extracted and LVS-checked, not guessed.  The
*   shunt on ptrig sets the trigger current the detector must deliver
*   (about Vbe/r_pw) and keeps the NPN off against small glitches.
* Layout (cells/scr_p/layout.tcl): BJTs painted by script (pnp/npn
*   identification layers, no kit fixed cell); resistors from Magic's
*   sky130 generator; closed p+ guard ring tied to vss.
* The BJT models are valid for 0.01-10 uA/um^2 only: at ESD currents this
*   is a qualitative two-transistor SCR model, not a calibrated one.
.subckt scr_p an cat ptrig nw vss
Xq_pnp ptrig nw an sky130_fd_pr__pnp_05v5_W3p40L3p40 m={m_pnp}
Xq_npn nw ptrig cat vss sky130_fd_pr__npn_05v5_W1p00L1p00 m={m_npn}
Xr_nw an nw vss sky130_fd_pr__res_xhigh_po_5p73 l={l_rshunt}
Xr_pw ptrig cat vss sky130_fd_pr__res_xhigh_po_5p73 l={l_rshunt}
.ends scr_p
