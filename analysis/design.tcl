# analysis/design.tcl -- the design choices the hand analysis starts from.
# These are the free choices (device sizes a designer picks and then checks);
# analysis/hand.tcl derives k, R, C and the margins from them, verifies each,
# and writes the complete parameter set to build/params.tcl for the
# netlists, benches and layout.  Nothing downstream retypes a number.
set design {
    m_pnp 2        m_npn 16
    l_rshunt 5.73
    area_d 100     perim_d 40
    area_dio 100   perim_dio 40
    tau_det 1e-6   w_cdet 22
    w_pinv 40 nf_pinv 4  w_ninv 10 nf_ninv 2  l_inv 0.5
    vh_margin 0.05
}
