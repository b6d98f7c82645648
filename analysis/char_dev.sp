* analysis/char_dev.sp -- small-signal and DC numbers for analysis/hand.tcl
*  - trigger pfet on-current at |Vgs| = |Vds| = 2.0 V (lowest pad voltage at
*    which the detector must still drive the trigger) and both inverter
*    devices' off current at |Vds| = 1.8 V;
*  - beta of the substrate pnp under one string diode (emitter = p+,
*    base = n-well, collector = substrate), at Veb = 0.6 V;
*  - the string-bypass nfet's on-resistance at Vgs = 2.0 V, Vds = 0.2 V;
*  - res_xhigh_po_0p35 ohm per um (100 um at 1 V) and the detector MIM at 1 MHz.
.lib {modellib} {corner}
.option gmin=1e-15
.temp {temp}
Vgp gp 0 0
Vdp dp 0 0
Vsp sp 0 2.0
Xmp dp gp sp sp sky130_fd_pr__pfet_g5v0d10v5 W={w_pinv} L={l_inv} nf={nf_pinv}
Vdn dn 0 1.8
Xmn dn 0 0 0 sky130_fd_pr__nfet_g5v0d10v5 W={w_ninv} L={l_inv} nf={nf_ninv}
Vdpo dpo 0 0
Vspo spo 0 1.8
Xmpo dpo spo spo spo sky130_fd_pr__pfet_g5v0d10v5 W={w_pinv} L={l_inv} nf={nf_pinv}
* string-bypass nfet at Vgs = 2.0 V (the lowest pad voltage of a bypassed
* 20 mA event) and Vds = 0.2 V: on-resistance
Vgb gb 0 2.0
Vdb db 0 0.2
Xmb db gb 0 0 sky130_fd_pr__nfet_g5v0d10v5 W={w_byp} L={l_inv} nf={nf_byp}
Veb e 0 0.6
Vcs cs 0 0
Vbs bb 0 0
Xqs cs bb e sky130_fd_pr__pnp_05v5_W3p40L3p40 m={m_subpnp}
Vr r1 0 1
Xrt r1 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=100
Vc c1 0 dc 0 ac 1
Xct c1 0 sky130_fd_pr__cap_mim_m3_1 w={w_cdet} l={w_cdet}
.control
op
let ion_p = -i(vsp)
let ioff_n = i(vdn)
let ioff_p = -i(vspo)
let beta_sub = i(vcs)/i(vbs)
let ron_byp = 0.2/(-i(vdb))
let r_per_um = 1/(-i(vr))/100
print ion_p ioff_n ioff_p beta_sub r_per_um ron_byp
ac lin 1 1meg 1meg
let c_det = abs(imag(i(vc)))/(2*3.14159265*1e6)
print c_det
quit
.endc
.end
