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
.subckt det_rc_hi top bot trig vss
Xr_det top rc vss sky130_fd_pr__res_xhigh_po_0p35 l={l_rdet}
Xc_det rc bot sky130_fd_pr__cap_mim_m3_1 w={w_cdet} l={w_cdet}
Xmp trig rc top top sky130_fd_pr__pfet_g5v0d10v5 W={w_pinv} L={l_inv} nf={nf_pinv}
Xmn trig rc bot vss sky130_fd_pr__nfet_g5v0d10v5 W={w_ninv} L={l_inv} nf={nf_ninv}
.ends det_rc_hi
.subckt det_rc_lo top bot trig vss
Xc_det top rc sky130_fd_pr__cap_mim_m3_1 w={w_cdet} l={w_cdet}
Xr_det rc bot vss sky130_fd_pr__res_xhigh_po_0p35 l={l_rdet}
Xmp trig rc top top sky130_fd_pr__pfet_g5v0d10v5 W={w_pinv} L={l_inv} nf={nf_pinv}
Xmn trig rc bot vss sky130_fd_pr__nfet_g5v0d10v5 W={w_ninv} L={l_inv} nf={nf_ninv}
.ends det_rc_lo
