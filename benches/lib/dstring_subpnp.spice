* benches/lib/dstring_subpnp.spice -- bench-only replacement of dstring for
* the leakage bench.  Each diode_pd2nw_05v5 of the string is physically a
* p+ emitter / n-well base / p-substrate collector: the vertical pnp_05v5.
* The kit diode model has no substrate collector, so here each diode is the
* kit pnp_05v5 with m = area_d / (3.40 um)^2 (= m_subpnp) and its collector
* on vss.  The pnp's E-B junction carries the diode current; the collector
* current is the Darlington leakage the string adds.
.subckt dstring_k0 a c vss
Rshort a c sky130_fd_pr__res_generic_m1 w=2 l=0.5
.ends dstring_k0
.subckt dstring_k1 a c vss
Xq1 vss c a sky130_fd_pr__pnp_05v5_W3p40L3p40 m={m_subpnp}
.ends dstring_k1
.subckt dstring_k2 a c vss
Xq1 vss n1 a sky130_fd_pr__pnp_05v5_W3p40L3p40 m={m_subpnp}
Xq2 vss c n1 sky130_fd_pr__pnp_05v5_W3p40L3p40 m={m_subpnp}
.ends dstring_k2
.subckt dstring_k3 a c vss
Xq1 vss n1 a sky130_fd_pr__pnp_05v5_W3p40L3p40 m={m_subpnp}
Xq2 vss n2 n1 sky130_fd_pr__pnp_05v5_W3p40L3p40 m={m_subpnp}
Xq3 vss c n2 sky130_fd_pr__pnp_05v5_W3p40L3p40 m={m_subpnp}
.ends dstring_k3
