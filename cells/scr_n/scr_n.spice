* scr_n -- n-type substrate-triggered lateral SCR (VDD to pad)
*
* Function: same p+/n-well/p-well/n+ four-layer stack as scr_p, but the
*   trigger is the n-well (PNP base): the detector pulls ntrig low,
*   the PNP turns on and feeds the NPN base; the pair latches.
* Pins: an    anode (VDD side, bottom of the diode string)
*       cat   cathode (the pad)
*       ntrig n-trigger node = n-well = PNP base = NPN collector
*       pw    isolated p-well = NPN base = PNP collector
*       vss   p-substrate
* Sizing: as scr_p (same devices, same shunts) so the two SCRs of the pad
*   pair have the same holding voltage; r_nw is now the shunt the
*   trigger current must overcome (about Veb/r_nw).
* Layout (cells/scr_n/layout.tcl): BJTs painted by script, resistors from
*   Magic's generator, closed p+ guard ring to vss plus an n+ ring to the
*   anode around the n-well side.
.subckt scr_n an cat ntrig pw vss
Xq_pnp pw ntrig an sky130_fd_pr__pnp_05v5_W3p40L3p40 m={m_pnp}
Xq_npn ntrig pw cat vss sky130_fd_pr__npn_05v5_W1p00L1p00 m={m_npn}
Xr_nw an ntrig vss sky130_fd_pr__res_xhigh_po_5p73 l={l_rshunt}
Xr_pw pw cat vss sky130_fd_pr__res_xhigh_po_5p73 l={l_rshunt}
.ends scr_n
