* clamp_pwr -- VDD-to-VSS power clamp: RC detector + inverter + p-type SCR
*   + holding string on the cathode side.
* Function: a fast VDD edge (ESD between the rails) makes det_rc_hi inject
*   into the SCR's p-trigger; the SCR with k diodes clamps VDD to
*   Vh_SCR + k*VD > 1.98 V, so it cannot hold itself on from the supply.
*   While the detector fires, its bypass nfet shorts the string (cat -> vss)
*   so that the 20 mA pulse sees the SCR alone (see cells/det_rc).
*   A 1 ms power-up leaves the detector quiet; its only current is the
*   detector capacitor's C*dV/dt plus junction leakage.
* Pins: vdd vss, sense taps ptrig (p-trigger), cat (SCR cathode).
* Layout (cells/clamp_pwr/layout.tcl): instances of scr_p, the k-diode string,
*   det_rc_hi, routed by script.
.subckt clamp_pwr vdd vss ptrig cat
Xscr vdd cat ptrig nw vss scr_p
Xstr cat vss vss dstring_k{k}
Xdet vdd cat vss ptrig vss det_rc_hi
.ends clamp_pwr
