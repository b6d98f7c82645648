* scr_n -- n-type substrate-triggered SCR (VDD to pad), two kit BJTs
*   cross-coupled in metal
*
* Function: the same two kit devices and metal loop as scr_p (see
*   cells/scr_p/scr_p.spice), but the trigger is the n-well (PNP base =
*   NPN collector): the detector pulls ntrig low, the PNP turns on and
*   feeds the NPN base (pw); the pair latches.  The n-trigger of the
*   STSCR paper (section II-A) is an n+ diffusion in the n-well: here the
*   PNP islands' n+ base rings.
* Pins: an    anode (VDD side, bottom of the diode string)
*       cat   cathode (the pad)
*       ntrig n-trigger node = PNP n-well base = NPN collector
*       pw    PNP collector = NPN base (local substrate under a SUBCUT
*             marker, and the NPN p-bases)
*       vss   p-substrate
* Sizing: as scr_p (same devices, same shunts) so the two SCRs of the pad
*   pair have the same holding voltage; r_nw is now the shunt the
*   trigger current must overcome (about Veb/r_nw).
* Layout (cells/scr_n/layout.tcl): the core of scr_p (the kit's fixed
*   PNP and NPN layouts placed by Magic's device generators, the PNP region
*   under SUBCUT inside an n-well ring), resistors from Magic's generator,
*   closed p+ guard ring to vss plus an n+ ring to the anode around it.
* Modelling limits: as scr_p (BJT models far outside their range; the
*   substrate resistance from pw to vss is added by the benches at the
*   substrate corners, not in this LVS netlist).
.subckt scr_n an cat ntrig pw vss
Xq_pnp pw ntrig an sky130_fd_pr__pnp_05v5_W3p40L3p40 m={m_pnp}
Xq_npn ntrig pw cat vss {npn_dev} m={m_npn}
Xr_nw an ntrig vss sky130_fd_pr__res_xhigh_po_5p73 l={l_rshunt}
Xr_pw pw cat vss sky130_fd_pr__res_xhigh_po_5p73 l={l_rshunt}
.ends scr_n
