* dstring -- holding-voltage diode string, k = 0..3 stacked diode_pd2nw_05v5
*
* Function: in series with an SCR it lifts the clamp's holding voltage from
*   Vh_SCR (about 1.0 V at 125 C in these models) to Vh_SCR + k*VD, above
*   the 1.98 V a 1.8 V + 10 % supply can reach, so a latched SCR cannot
*   stay on from the supply.
* Pins: a (top, p+ of the first diode), c (bottom, n-well of the last),
*   vss (substrate; each p+/n-well diode is also a vertical substrate pnp,
*   which the leakage bench adds as a wrapper -- the kit diode model has none).
* Sizing: area_d x perim_d per diode, chosen in analysis/hand.tcl so that VD
*   at the holding current is well defined and the 20 mA pulse drop stays low.
* Layout (cells/dstring/layout.tcl): each diode from Magic's sky130
*   diode_pd2nw_05v5 generator in its own n-well, wired in metal1;
*   the kit model has no series resistance, the layout's contacts and wells
*   supply it and extraction shows it.
* Four variants, one per k; a clamp picks the one its k names.
.subckt dstring_k0 a c vss
* k = 0: the string is a metal short; the SCR cathode sits on the rail.
Rshort a c sky130_fd_pr__res_generic_m1 w=2 l=0.5
.ends dstring_k0
.subckt dstring_k1 a c vss
Xd1 a c sky130_fd_pr__diode_pd2nw_05v5 area={area_d} perim={perim_d}
.ends dstring_k1
.subckt dstring_k2 a c vss
Xd1 a n1 sky130_fd_pr__diode_pd2nw_05v5 area={area_d} perim={perim_d}
Xd2 n1 c sky130_fd_pr__diode_pd2nw_05v5 area={area_d} perim={perim_d}
.ends dstring_k2
.subckt dstring_k3 a c vss
Xd1 a n1 sky130_fd_pr__diode_pd2nw_05v5 area={area_d} perim={perim_d}
Xd2 n1 n2 sky130_fd_pr__diode_pd2nw_05v5 area={area_d} perim={perim_d}
Xd3 n2 c sky130_fd_pr__diode_pd2nw_05v5 area={area_d} perim={perim_d}
.ends dstring_k3
