* det_rc -- RC-delay ESD detectors with trigger inverters
*
* det_rc_hi: R from top to rc, C from rc to bot.  On a fast top edge rc lags,
*   the inverter input sits low, and its pfet sources trigger current from
*   top into 'trig' (an SCR p-trigger).  On a slow ramp rc follows top within
*   (dV/dt)*R*C, the nfet holds trig at bot: quiet.
*   Pins: top bot trig vss.  Used by inv_1 of the pad pair (top = pad,
*   bot = VSS, trig = p-trigger of scr_p) and by the power clamp
*   (top = VDD).
* det_rc_lo: mirror image.  C from top to rc, R from rc to bot.  On a fast
*   edge of (top - bot) rc is lifted towards top, the nfet pulls 'trig'
*   (the n-trigger = n-well of scr_n) down to bot and draws trigger current
*   out of the PNP base.  At rest rc = bot and the pfet holds trig at top.
*   Pins: top bot trig vss.  inv_2 of the pad pair (top = VDD, bot = pad).
* Sizing (numbers from analysis/hand.tcl):
*   R = res_xhigh_po_0p35, l = l_rdet (about r_det ohm); C = cap_mim_m3_1
*   w_cdet x w_cdet.  tau = R*C fires on a 10 ns edge (tau >> 10 ns) and
*   lags a 1 ms ramp by only (1.8 V/1 ms)*tau.  C*dV/dt on that ramp is the
*   displacement current the power-up row counts, so C is kept small.
*   Inverter W from the trigger current the SCR shunt needs (Vbe/r_shunt)
*   with margin at the lowest top voltage the event reaches.
* Layout (cells/det_rc/layout.tcl): R, C, nfet, pfet from Magic's sky130
*   generators; metal1/2 routing by script.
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
Xmn trig rc bot vss sky130_fd_pr__nfet_g5v0d10v5 W={w_ninv} L={l_inv} nf={nf_ninv} as='0.145*{w_ninv}*({nf_ninv}+1)/{nf_ninv}' ad='0.145*{w_ninv}*({nf_ninv}+1)/{nf_ninv}' ps='({nf_ninv}+1)*({w_ninv}/{nf_ninv}+0.29)' pd='({nf_ninv}+1)*({w_ninv}/{nf_ninv}+0.29)'
Xmpa xbuf rc top top sky130_fd_pr__pfet_g5v0d10v5 W={w_pa} L={l_inv} nf=1 as='0.145*{w_pa}*(1+1)/1' ad='0.145*{w_pa}*(1+1)/1' ps='(1+1)*({w_pa}/1+0.29)' pd='(1+1)*({w_pa}/1+0.29)'
Xmna xbuf rc foot vss sky130_fd_pr__nfet_g5v0d10v5 W={w_na} L={l_inv} nf=1 as='0.145*{w_na}*(1+1)/1' ad='0.145*{w_na}*(1+1)/1' ps='(1+1)*({w_na}/1+0.29)' pd='(1+1)*({w_na}/1+0.29)'
Xmpg gbyp xbuf top top sky130_fd_pr__pfet_g5v0d10v5 W={w_pdrv} L={l_inv} nf={nf_pdrv} as='0.145*{w_pdrv}*({nf_pdrv}+1)/{nf_pdrv}' ad='0.145*{w_pdrv}*({nf_pdrv}+1)/{nf_pdrv}' ps='({nf_pdrv}+1)*({w_pdrv}/{nf_pdrv}+0.29)' pd='({nf_pdrv}+1)*({w_pdrv}/{nf_pdrv}+0.29)'
Xr_pd gbyp vss vss sky130_fd_pr__res_xhigh_po_0p35 l={l_rbl}
Xmbyp bot gbyp foot vss sky130_fd_pr__nfet_g5v0d10v5 W={w_byp} L={l_inv} nf={nf_byp} as='0.145*{w_byp}*({nf_byp}+1)/{nf_byp}' ad='0.145*{w_byp}*({nf_byp}+1)/{nf_byp}' ps='({nf_byp}+1)*({w_byp}/{nf_byp}+0.29)' pd='({nf_byp}+1)*({w_byp}/{nf_byp}+0.29)'
.ends det_rc_lo
