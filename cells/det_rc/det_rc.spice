* det_rc -- RC-delay ESD detectors with trigger inverters and the
*   detector-driven bypass of the holding string
*
* det_rc_hi: R from top to rc, C from rc to foot.  On a fast top edge rc
*   lags, the inverter input sits low, and its pfet Xmp sources trigger
*   current from top into 'trig' (an SCR p-trigger).  On a slow ramp rc
*   follows top within (dV/dt)*R*C, the nfet Xmn holds trig at bot: quiet.
*   The same low rc turns the driver Xmpg/Xmng high, and gbyp switches the
*   bypass nfet Xmbyp on across the holding string (bot -> foot).
*   Pins: top bot foot trig vss.  Used by inv_1 of the pad pair (top = pad,
*   bot = scr_p's cathode = top of its string, foot = VSS = the string's
*   bottom, trig = p-trigger) and by the power clamp (top = VDD).
* det_rc_lo: mirror image.  C from top to rc, R from rc to vss.  On a fast
*   edge of top rc is lifted, Xmn pulls 'trig' (the n-trigger = n-well of
*   scr_n) down to bot and draws trigger current out of the PNP base; the
*   pre-inverter Xmpa/Xmna takes xbuf low, the driver pfet Xmpg pulls gbyp
*   to top and the bypass Xmbyp shorts scr_n's string (bot = cat_n ->
*   foot = pad).  At rest rc = vss, Xmp holds trig at top and Xr_pd holds
*   gbyp at vss (<= the pad: off).
*   Pins: top bot foot trig vss.  inv_2 of the pad pair (top = VDD).
* Why the bypass (91f90fe): the string sets the DC holding
*   voltage (Vh_SCR + k*VD > 1.98 V), but in a 20 mA pulse it also sits in
*   series: k diodes at 20 mA and -40 C plus the SCR in high injection came
*   to 3.8 V before layout, and the layout's well and wiring resistance took
*   the pad to 4.2-4.5 V, over the 4.0 V row.  The bypass is on only while
*   the detector fires (t_bypass ~0.3 us at 125 C, far longer than the
*   210 ns pulse) and off long before any DC condition (t_release < 2 us,
*   inside the holding bench's 40 us ramp), so the holding voltage is still
*   the SCR's plus the string's.  While it is on, the clamp's holding
*   voltage is the bare SCR's: the hotplug_latch row shows the clamp still
*   lets go of a live 1.98 V supply.
* Sizing (numbers from analysis/hand.tcl):
*   R = res_xhigh_po_0p35, l = l_rdet (about r_det ohm); C = cap_mim_m3_1
*   w_cdet x w_cdet.  tau = R*C fires on a 10 ns edge (tau >> 10 ns) and
*   lags a 1 ms ramp by only (1.8 V/1 ms)*tau.  C*dV/dt on that ramp is the
*   displacement current the power-up row counts, so C is kept small.
*   Trigger inverter W from the trigger current the SCR shunt needs
*   (Vbe/r_shunt) with margin at the lowest top voltage the event reaches.
*   Bypass Xmbyp W = w_byp in nf_byp fingers: Ron ~27 ohm worst at
*   Vgs = 2 V, 0.55 V at 20 mA, against the k*VD ~1.5-2 V it replaces.
*   det_rc_lo's bypass is w_byp_lo / l_byp_lo (200 / 0.5 um, 20 fingers)
*   and its trigger nfet Xmn w_ninv_lo / l_ninv_lo (20 / 1 um).  In
*   clamp_pad both return to tap_n, the node after scr_n's first string
*   diode (harness/kstring.tcl), not to scr_n's cathode cat_n: the
*   substrate network (spec/substrate.tcl) holds cat_n at VSS through
*   r_pw and R_sub, and the first diode then blocks the 1.8 V at rest, so
*   neither nfet sits under 1.8 V at Vgs = 0 at 125 C (with foot = cat_n
*   the bypass leaked 3.4 nA of a 10.35 nA power-up at ff 125 C, and
*   W 120 L 1 had cut that at 3.3x its Ron).  The bypass shorts the k - 1
*   diodes after the tap; the blocking diode stays in the ND pulse's path
*   (cells/det_rc/NOTES.md).  det_rc_hi keeps
*   w_byp / l_inv: its bleeder Xr_bl holds its bypass at Vds = 0.
*   Its driver Xmpg (w_pdrv) charges the ~1 pF bypass gate in ns; Xmng
*   (w_ndrv) and Xr_pd (l_rbl, ~0.5 Mohm) only have to release it.  Xr_bl
*   (l_rbl) bleeds the SCR-string node to foot so that at rest the bypass
*   sees Vds = 0 and no leakage.  The MOS cards carry their drain/source
*   junction areas (0.145 um contact strips) for the power-up and leakage
*   rows.
* Layout (cells/det_rc/layout.tcl): R, C, nfets, pfets from Magic's sky130
*   generators; metal1/2 routing by script; the bypass nfet beside the
*   pins with 1 um bars and via fields (it carries the 20 mA).
.subckt det_rc_hi top bot foot trig vss
Xr_det top rc vss sky130_fd_pr__res_xhigh_po_0p35 l={l_rdet}
Xc_det rc foot sky130_fd_pr__cap_mim_m3_1 w={w_cdet} l={w_cdet}
Xmp trig rc top top sky130_fd_pr__pfet_g5v0d10v5 W={w_pinv} L={l_inv} nf={nf_pinv} as='0.145*{w_pinv}*({nf_pinv}+1)/{nf_pinv}' ad='0.145*{w_pinv}*({nf_pinv}+1)/{nf_pinv}' ps='({nf_pinv}+1)*({w_pinv}/{nf_pinv}+0.29)' pd='({nf_pinv}+1)*({w_pinv}/{nf_pinv}+0.29)'
Xmn trig rc bot vss sky130_fd_pr__nfet_g5v0d10v5 W={w_ninv} L={l_inv} nf={nf_ninv} as='0.145*{w_ninv}*({nf_ninv}+1)/{nf_ninv}' ad='0.145*{w_ninv}*({nf_ninv}+1)/{nf_ninv}' ps='({nf_ninv}+1)*({w_ninv}/{nf_ninv}+0.29)' pd='({nf_ninv}+1)*({w_ninv}/{nf_ninv}+0.29)'
Xmpg gbyp rc top top sky130_fd_pr__pfet_g5v0d10v5 W={w_pdrv} L={l_inv} nf={nf_pdrv} as='0.145*{w_pdrv}*({nf_pdrv}+1)/{nf_pdrv}' ad='0.145*{w_pdrv}*({nf_pdrv}+1)/{nf_pdrv}' ps='({nf_pdrv}+1)*({w_pdrv}/{nf_pdrv}+0.29)' pd='({nf_pdrv}+1)*({w_pdrv}/{nf_pdrv}+0.29)'
Xmng gbyp rc foot vss sky130_fd_pr__nfet_g5v0d10v5 W={w_ndrv} L={l_inv} nf=1 as='0.145*{w_ndrv}*(1+1)/1' ad='0.145*{w_ndrv}*(1+1)/1' ps='(1+1)*({w_ndrv}/1+0.29)' pd='(1+1)*({w_ndrv}/1+0.29)'
Xmbyp bot gbyp foot vss sky130_fd_pr__nfet_g5v0d10v5 W={w_byp} L={l_inv} nf={nf_byp} as='0.145*{w_byp}*({nf_byp}+1)/{nf_byp}' ad='0.145*{w_byp}*({nf_byp}+1)/{nf_byp}' ps='({nf_byp}+1)*({w_byp}/{nf_byp}+0.29)' pd='({nf_byp}+1)*({w_byp}/{nf_byp}+0.29)'
Xr_bl bot foot vss sky130_fd_pr__res_xhigh_po_0p35 l={l_rbl}
.ends det_rc_hi
.subckt det_rc_lo top bot foot trig vss
Xc_det top rc sky130_fd_pr__cap_mim_m3_1 w={w_cdet} l={w_cdet}
Xr_det rc vss vss sky130_fd_pr__res_xhigh_po_0p35 l={l_rdet}
Xmp trig rc top top sky130_fd_pr__pfet_g5v0d10v5 W={w_pinv} L={l_inv} nf={nf_pinv} as='0.145*{w_pinv}*({nf_pinv}+1)/{nf_pinv}' ad='0.145*{w_pinv}*({nf_pinv}+1)/{nf_pinv}' ps='({nf_pinv}+1)*({w_pinv}/{nf_pinv}+0.29)' pd='({nf_pinv}+1)*({w_pinv}/{nf_pinv}+0.29)'
Xmn trig rc bot vss sky130_fd_pr__nfet_g5v0d10v5 W={w_ninv_lo} L={l_ninv_lo} nf={nf_ninv_lo} as='0.145*{w_ninv_lo}*({nf_ninv_lo}+1)/{nf_ninv_lo}' ad='0.145*{w_ninv_lo}*({nf_ninv_lo}+1)/{nf_ninv_lo}' ps='({nf_ninv_lo}+1)*({w_ninv_lo}/{nf_ninv_lo}+0.29)' pd='({nf_ninv_lo}+1)*({w_ninv_lo}/{nf_ninv_lo}+0.29)'
Xmpa xbuf rc top top sky130_fd_pr__pfet_g5v0d10v5 W={w_pa} L={l_inv} nf=1 as='0.145*{w_pa}*(1+1)/1' ad='0.145*{w_pa}*(1+1)/1' ps='(1+1)*({w_pa}/1+0.29)' pd='(1+1)*({w_pa}/1+0.29)'
Xmna xbuf rc foot vss sky130_fd_pr__nfet_g5v0d10v5 W={w_na} L={l_inv} nf=1 as='0.145*{w_na}*(1+1)/1' ad='0.145*{w_na}*(1+1)/1' ps='(1+1)*({w_na}/1+0.29)' pd='(1+1)*({w_na}/1+0.29)'
Xmpg gbyp xbuf top top sky130_fd_pr__pfet_g5v0d10v5 W={w_pdrv} L={l_inv} nf={nf_pdrv} as='0.145*{w_pdrv}*({nf_pdrv}+1)/{nf_pdrv}' ad='0.145*{w_pdrv}*({nf_pdrv}+1)/{nf_pdrv}' ps='({nf_pdrv}+1)*({w_pdrv}/{nf_pdrv}+0.29)' pd='({nf_pdrv}+1)*({w_pdrv}/{nf_pdrv}+0.29)'
Xr_pd gbyp vss vss sky130_fd_pr__res_xhigh_po_0p35 l={l_rbl}
Xmbyp bot gbyp foot vss sky130_fd_pr__nfet_g5v0d10v5 W={w_byp_lo} L={l_byp_lo} nf={nf_byp_lo} as='0.145*{w_byp_lo}*({nf_byp_lo}+1)/{nf_byp_lo}' ad='0.145*{w_byp_lo}*({nf_byp_lo}+1)/{nf_byp_lo}' ps='({nf_byp_lo}+1)*({w_byp_lo}/{nf_byp_lo}+0.29)' pd='({nf_byp_lo}+1)*({w_byp_lo}/{nf_byp_lo}+0.29)'
.ends det_rc_lo
