* clamp_pad -- I/O-pad protection pair, complementary substrate-triggered SCRs
*
* Function (after Ker's complementary STSCR scheme):
*   PS  pad +, VSS ref : det_p (inv_1) injects into the p-trigger of scr_p,
*                        scr_p + string clamp pad to VSS.
*   ND  pad -, VDD ref : det_n (inv_2) pulls the n-trigger of scr_n,
*                        scr_n + string clamp VDD to pad.
*   NS  pad -, VSS ref : d_ns (p-substrate / n+ diode, VSS to pad) conducts.
*   PD  pad +, VDD ref : d_pd (p+ / n-well diode, pad to VDD) conducts.
* Pins: pad vdd vss, sense taps: ptrig (scr_p p-trigger), ntrig (scr_n
*   n-trigger), cat_p (scr_p cathode = top of its string), an_n (scr_n
*   anode = bottom of its string).
* Holding-string placement (see analysis/hand.tcl, leakage section): the
*   string of scr_p sits on its cathode side and the string of scr_n on its
*   anode (VDD) side.  A p+/n-well diode is also a vertical substrate pnp; a
*   string fed from the pad would make a Darlington that multiplies the
*   SCR's off current by (beta+1)^k into the pad.  On these sides the pad
*   current is the SCR's own off current.
* Layout (cells/clamp_pad/layout.tcl): instances of the cells below, routed
*   by script.
.subckt clamp_pad pad vdd vss ptrig ntrig cat_p an_n
* PS / NS half
Xscr_p pad cat_p ptrig nw_p vss scr_p
Xstr_p cat_p vss vss dstring_k{k}
Xdet_p pad cat_p ptrig vss det_rc_hi
Xd_ns vss pad sky130_fd_pr__diode_pw2nd_05v5 area={area_dio} perim={perim_dio}
* ND / PD half
Xstr_n vdd an_n vss dstring_k{k}
Xscr_n an_n pad ntrig pw_n vss scr_n
Xdet_n an_n pad ntrig vss det_rc_lo
Xd_pd pad vdd sky130_fd_pr__diode_pd2nw_05v5 area={area_dio} perim={perim_dio}
.ends clamp_pad
