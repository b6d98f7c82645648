* analysis/char_dev.sp -- small-signal and DC numbers for analysis/hand.tcl
*  - trigger pfet on-current at |Vgs| = |Vds| = 2.0 V (lowest pad voltage at
*    which the detector must still drive the trigger) and both inverter
*    devices' off current at |Vds| = 1.8 V;
*  - beta of the substrate pnp under one string diode (emitter = p+,
*    base = n-well, collector = substrate), at Veb = 0.6 V;
*  - the string-bypass nfet's on-resistance at Vgs = 2.0 V, Vds = 0.2 V;
*  - res_xhigh_po_0p35 ohm per um (100 um at 1 V) and the detector MIM at 1 MHz;
*  - the junction capacitances the power-up ramp charges (below).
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
* The RC node's load, for the trigger current: the gates of det_rc_hi's
* two pfets (sources on 'top') and two nfets (sources on the rails) and the
* detector cap, the drains held (trigger node, gate drive).  An AC step on
* 'top' couples into the node through the pfets' gate-source capacitance;
* the node has no DC path but 1 Tohm (the RC's 2 Mohm is left out: over a
* 10 ns edge it moves the node by 2 V x 10 ns / tau ~ 0.04 V).
Vtc tc 0 dc 2 ac 1
Xmpc 0 gc tc tc sky130_fd_pr__pfet_g5v0d10v5 W={w_pinv} L={l_inv} nf={nf_pinv}
Xmpgc 0 gc tc tc sky130_fd_pr__pfet_g5v0d10v5 W={w_pdrv} L={l_inv} nf={nf_pdrv}
Xmnc 0 gc 0 0 sky130_fd_pr__nfet_g5v0d10v5 W={w_ninv} L={l_inv} nf={nf_ninv}
Xmngc 0 gc 0 0 sky130_fd_pr__nfet_g5v0d10v5 W={w_ndrv} L={l_inv} nf=1
Xcc gc 0 sky130_fd_pr__cap_mim_m3_1 w={w_cdet} l={w_cdet}
Rgc gc 0 1e12
* Junction capacitances that the 1 ms power-up charges (the power-up peak
* sits near VDD = 0.1 V, where these junctions are near zero bias): an AC
* step on the ramping terminal at 0.1 V reverse bias, the rest at 0 V.
*   cj_npn  one npn_05v5: its deep n-well tub (collector) against the p-base
*           and the substrate
*   cj_pnp  one pnp_05v5: its n-well (base) with the p+ emitter on it, against
*           the substrate collector (a PNP base, or a string / PD diode in
*           the benches' substrate-pnp view, whose anode rides on its well)
*   cj_pnpe one pnp_05v5: the n-well alone, emitter held at 0 V (the
*           blocking diode, whose anode cat_n stays at VSS while its well
*           rides up with the pad)
*   cj_ns   the NS pad diode (n+ on the pad) against the substrate
Vjn jn 0 dc 0.1 ac 1
Xqjn jn 0 0 0 {npn_dev} m=1
Vjp jp 0 dc 0.1 ac 1
Xqjp 0 jp jp sky130_fd_pr__pnp_05v5_W3p40L3p40 m=1
Vje je 0 dc 0.1 ac 1
Xqje 0 je 0 sky130_fd_pr__pnp_05v5_W3p40L3p40 m=1
Vjd jd 0 dc 0.1 ac 1
Xdjd 0 jd sky130_fd_pr__diode_pw2nd_05v5 area={area_dio} perim={perim_dio}
.control
op
let ion_p = -i(vsp)
let ioff_n = i(vdn)
let ioff_p = -i(vspo)
let beta_sub = i(vcs)/i(vbs)
let ron_byp = 0.2/(-i(vdb))
let r_per_um = 1/(-i(vr))/100
print ion_p ioff_n ioff_p beta_sub r_per_um ron_byp
* the same junctions' DC current at 0.1 V reverse bias: at 125 C their
* saturation current, which the power-up draws on top of C dV/dt
let jl_npn = abs(i(vjn))
let jl_pnp = abs(i(vjp))
let jl_pnpe = abs(i(vje))
let jl_ns = abs(i(vjd))
print jl_npn jl_pnp jl_pnpe jl_ns
ac lin 1 1meg 1meg
let c_det = abs(imag(i(vc)))/(2*3.14159265*1e6)
let k_gc = abs(v(gc))
let cj_npn = abs(imag(i(vjn)))/(2*3.14159265*1e6)
let cj_pnp = abs(imag(i(vjp)))/(2*3.14159265*1e6)
let cj_pnpe = abs(imag(i(vje)))/(2*3.14159265*1e6)
let cj_ns = abs(imag(i(vjd)))/(2*3.14159265*1e6)
print c_det k_gc cj_npn cj_pnp cj_pnpe cj_ns
* the inverter pfet's current into a held trigger node (|Vds| = 2 V) with
* its gate lifted by the coupled edge: Vg = 2 V x k_gc
let vg_trig = 2*k_gc
set vgt = "$&vg_trig"
dc Vgp 0 1.5 0.01
let ipd = -i(vsp)
meas dc i_trig find ipd at=$vgt
quit
.endc
.end
