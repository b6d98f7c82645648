* clamp_pad -- I/O-pad protection pair, complementary substrate-triggered SCRs
*
* Function (after the complementary STSCR scheme of the STSCR paper, Fig. 10 and Fig. 12):
*   PS  pad +, VSS ref : det_p (inv_1) injects into the p-trigger of scr_pv,
*                        scr_pv + string clamp pad to VSS.
*   ND  pad -, VDD ref : det_n (inv_2) pulls the n-trigger of scr_n,
*                        scr_n + string clamp VDD to pad.
*   NS  pad -, VSS ref : d_ns (p-substrate / n+ diode, VSS to pad) conducts.
*   PD  pad +, VDD ref : d_pd (p+ / n-well diode, pad to VDD) conducts.
* String bypass: each detector also shorts its SCR's string while it fires
*   (det_p: cat_p -> vss; det_n: tap_n -> pad), so a 20 mA event sees the
*   SCR (and, on the ND side, the blocking diode) alone; the string is back
*   long before any DC condition (see cells/det_rc).
* Blocking diode (scr_n's string split after its first diode, the tap
*   tap_n; the rule is harness/kstring.tcl): Xblk_n is that first diode
*   (for k >= 1 a diode_pd2nw_05v5 drawn in stripes as the PD pad diode,
*   since it carries the whole ND pulse; for k = 0 the metal short
*   dstring_k0), Xstr_n the other k - 1 (dstring_k{k_rest}), and
*   det_rc_lo's bypass and trigger nfet return to tap_n.  At rest R_sub
*   holds scr_n's p-well, and through r_pw its cathode cat_n, at VSS while
*   the pad sits at up to 1.98 V: with the bypass across the whole string
*   that voltage stood across the bypass and trigger nfets at Vgs = 0, and
*   their off current ran through r_pw and R_sub to VSS (3.4 + 0.6 nA of
*   the 10.35 nA 125 C power-up peak at ff, substrate min).  Now the
*   blocking diode, reverse-biased, takes that voltage; the tap floats up
*   to the pad and the nfets see almost no Vds.  In an ND zap the current
*   runs scr_n -> Xblk_n -> bypass -> pad: one diode in series with the
*   SCR (the trigger nfet pulls ntrig to the tap, so it does not wait for
*   the blocking diode to turn on before the SCR fires).  The DC holding
*   voltage still has all k diodes.
* The PS SCR is scr_pv, scr_p with its n-well on VDD and no n-well shunt:
*   its PNP's emitter junction is a second PD diode whose collector current
*   triggers it, so in a PS zap with a chip's decoupling on the unpowered
*   VDD (PSC100) its NPN pulls VDD down instead of the pad riding up on it
*   (why and the figures, each with its run: analysis/handover.tcl,
*   cells/scr_pv/NOTES.md).  With VDD powered the n-well sits at the
*   supply and the pair cannot latch.
* Pins: pad vdd vss, sense taps: ptrig (scr_pv p-trigger), ntrig (scr_n
*   n-trigger), cat_p (scr_pv cathode = top of its string), cat_n (scr_n
*   cathode = top of its string, the blocking diode's anode; the string
*   runs down to the pad).
* Holding-string placement (see analysis/hand.tcl, leakage section): both
*   strings sit on their SCR's cathode side.  A p+/n-well diode is also a
*   vertical substrate pnp; a string fed from the pad would make a
*   Darlington that multiplies the SCR's off current by (beta+1)^k into the
*   pad.  On the cathode side the pad sees at most the SCR's off current.
*   scr_n's string is not on its VDD side: there its anode and n-well would
*   float below VDD, and with the pad at VDD its p-well (tied to the pad)
*   would sit forward-biased against that n-well.  (A 40 uA pad current
*   first blamed on this was a solver artefact of the kit diode's ~0 ohm
*   internal node; see harness/lib.tcl phys_netlist.  The placement stays
*   for the reason above; its cost is the last string diode's n-well on
*   the pad, ~1.3 nA of pad leakage at ff 125 C.)
* Layout (cells/clamp_pad/layout.tcl): instances of the cells below, routed
*   by script.
.subckt clamp_pad pad vdd vss ptrig ntrig cat_p cat_n
* PS / NS half
Xscr_p pad cat_p ptrig vdd vss scr_pv
Xstr_p cat_p vss vss dstring_k{k}
Xdet_p pad cat_p vss ptrig vss det_rc_hi
Xd_ns vss pad sky130_fd_pr__diode_pw2nd_05v5 area={area_dio} perim={perim_dio}
* ND / PD half
Xscr_n vdd cat_n ntrig pw_n vss scr_n
Xblk_n cat_n tap_n {blk_n}
Xstr_n tap_n pad vss dstring_k{k_rest}
Xdet_n vdd tap_n pad ntrig vss det_rc_lo
Xd_pd pad vdd sky130_fd_pr__diode_pd2nw_05v5 area={area_pd} perim={perim_pd}
.ends clamp_pad
