# analysis/design.tcl -- the design choices the hand analysis starts from.
# These are the free choices (device sizes a designer picks and then checks);
# analysis/hand.tcl derives k, R, C and the margins from them, verifies each,
# and writes the complete parameter set to build/params.tcl for the
# netlists, benches and layout.  Nothing downstream retypes a number.
# Revisions of the design choices (not limits), from the power-up bench
# at ff 125 C once the pad diode was seen with its substrate pnp: 11.2 nA
# against the 10 nA row.  Of that, ~5.7 nA is static junction leakage of
# the pad/VDD net to the substrate and ~1.6 nA each is C_det * d(V)/dt of
# the two detector MIMs.  Pad diodes 100 -> 49 um^2 (the NS/PD pulses
# stayed at <= 1.07 V of the 4.0 V limit: size was idle margin) and C_det
# halved (22 -> 15.6 um square) at the same tau (R doubled): 8.1 nA.
# Trigger inverters doubled (pfet 40 -> 80 um, nfet 10 -> 20 um, same 4:1
# ratio so the switching threshold stays): the 20 mA pulse overshot to
# 4.003 V (ND, ff -40 C: det_rc_lo's nfet is scr_n's trigger device) and
# 3.94 V (PS, ss -40 C) while the SCR was still turning on; with the
# doubled devices both peaks fall to their settled ~3.8 V.
# Since 30eb90e: the PD pad diode (p+ pad / n-well VDD) as nstr_pd stripes of
# w_pd x l_pd instead of one 7 x 7 um square.  The R+C extraction put 0.79 V
# of n-well spreading resistance under the square at 20 mA (make probe) and
# the post-layout PD pulse settled in 20.3 ns at ff -40 C; in stripes every
# point of the p+ is within ~1.4 um of an n+ tap column.  Two stripes (24.5
# um^2), not four (49 um^2): in a PS zap the PD diode's substrate pnp carries
# part of the current while its base charges the unpowered VDD rail, and the
# pad creeps up to the SCR's level; post-layout at ss 125 C that took 21.3
# ns with four stripes, 19.3 ns with three and 16.9 ns with two, while PD
# settling went 12.7 / 14.3 / 17.3 ns (worst, ff -40 C): two stripes leave
# ~3 ns on both.  The NS diode (n+ pad in the substrate) stays a 7 x 7 um
# square: its substrate side is the lumped vss node, no well in series.
# Since the substrate network (spec/substrate.tcl): det_rc_lo's bypass and
# trigger nfets have their own W / L (w_byp_lo, l_byp_lo, w_ninv_lo,
# l_ninv_lo).  With R_sub tying scr_n's pw, and through r_pw the bypass
# source cat_n, to VSS, both sit at Vgs = 0 under 1.8 V at 125 C, where
# the thick-oxide nfet at L 0.5 um leaks most (drain-induced barrier
# lowering).  L 1 um cuts the leakage per um about 4x; W 120 in 12
# fingers keeps the cell as wide as W 200 in 20 (pitch L + 0.29 um: the
# clamp_pad area row has about 1.9 um of width left at k = 3), Xmn W 20 L 1
# keeps its W/L and so its trigger current.  A longer bypass at W 200 (L 1
# or 2 um, or two L 0.5 in series) is 10-30 um wider: over the area row.
# The cost was the bypass's Ron, about 3.3x, on the ND pulse row.  (The
# planted fault that reverted this fix went with the next change, which
# removed its cause.)
# Since the blocking diode (cells/clamp_pad/clamp_pad.spice): scr_n's string
# is split after its first diode (the tap, tap_n), and det_rc_lo's bypass
# and trigger nfet return to the tap, not to cat_n.  At rest the first
# diode blocks the 1.8 V between the pad and the cathode that R_sub holds
# at VSS, so neither nfet sits under 1.8 V at Vgs = 0 any more: the
# 125 C power-up at ff, substrate min, fell from 10.35 to 7.0 nA (pre-layout,
# the project's pwrup bench on scratch copies; the record gives the
# figures of these sources).  The bypass goes back to W 200 L 0.5 in 20
# fingers (the leakage reason for L 1 is gone): the ND pulse has the
# blocking diode in series (1.1 V at 20 mA, 125 C) and the shorter bypass
# takes 0.24 V off it.
# NPN: 16 x npn_05v5_W1p00L1p00 -> 8 x npn_05v5_W1p00L2p00 (the kit's
# other fixed NPN, a 1 x 2 um emitter), the same emitter area.  The NPN
# tubs (deep n-well to the substrate and to the p-base) were the largest
# single term of the power-up peak, which sits at VDD ~ 0.1 V where the
# junctions are near zero bias: 1.75 nA per SCR at ss 125 C, and the kit
# card carries a tub per device.  Half the devices halve it (-1.76 nA for
# the pad pair at ss 125 C, substrate min, before layout); with the same
# emitter area the ND pulse even fell (3.14 -> 3.06 V at ss -40 C), where
# 8 x W1p00L1p00 had cost +0.25 V (scratch runs of the project's benches).
# The 2 x 4 array of the taller cell keeps the core's height (the left
# column of PNPs and shunts sets it).
# The blocking diode in stripes as the PD diode (nstr_blk x w_blk x l_blk,
# 24.5 um^2): it carries the whole ND pulse.  Four stripes (49 um^2) took
# 0.14 V off the ND pulse before layout (3.14 -> 3.00 V at ss -40 C) for
# +0.19 nA of 125 C power-up, but failed the holding row on the ND path
# with VSS floating: 1.946 V at ss 125 C, substrate open.  There the
# blocking diode is a vertical pnp whose collector is the floating
# substrate; it took 93 % of the 1.2 mA holding current into it, and the
# substrate (at 0.54 V) returned it to the pad through the forward n+
# junctions there (the bypass nfet's source and drain, the NS diode),
# around the k - 1 string diodes.  With two stripes (a smaller, denser
# emitter, lower beta) the same deck holds at 2.356 V (scratch runs of the
# project's holding bench).
# NS pad diode 49 -> 16 um^2 (4 x 4 um): its n+/substrate junction is
# charged by the pad on power-up (-0.46 nA); the NS pulse stays near
# 0.95 V of the 4.0 V row, and the cell is 4 um narrower.
set design {
    m_pnp 2        m_npn 8   npn_dev sky130_fd_pr__npn_05v5_W1p00L2p00
    l_rshunt 5.73
    area_d 25      perim_d 20
    area_dio 16    perim_dio 16
    nstr_pd 2      w_pd 2.0   l_pd 6.125
    nstr_blk 2     w_blk 2.0  l_blk 6.125
    tau_det 0.5e-6 w_cdet 11
    w_pinv 40 nf_pinv 4  w_ninv 10 nf_ninv 2  l_inv 0.5
    w_pdrv 40 nf_pdrv 4  w_ndrv 4  w_pa 4 w_na 8  w_byp 200 nf_byp 20  l_rbl 68  rseg_max 18
    w_byp_lo 200 nf_byp_lo 20 l_byp_lo 0.5  w_ninv_lo 20 nf_ninv_lo 2 l_ninv_lo 1
    vh_margin 0.05
}
