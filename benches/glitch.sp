* benches/glitch.sp -- 0.5 V, 10 ns glitch on a trigger node, supply {vsup} V.
* The glitch source sits at the node's rest level ({grest} V: 0 for a
* p-trigger, VDD for an n-trigger) and steps by {gstep} V for 10 ns (1 ns
* edges) through 10 ohm, i.e. it forces the node against the inverter.
* Latched = the clamp still draws more than 1 uA from the supply 500 ns
* after the glitch ends (at 612 ns).
.lib {modellib} {corner}
.include {cells}
.temp {temp}
* rshunt 1e15: with the pad at VDD, scr_n's cathode node (and det_n's rc
* behind its resistor) is held only by junction currents of ~1e-30 A at
* -40 C, and the operating point was a singular matrix.  1e15 ohm per node
* adds ~2 fA at 1.98 V against the 1 uA latch criterion.
.option gmin=1e-15 reltol=1e-4 rshunt=1e15
Vdd vdd 0 {vsup}
{dut}
Vg gsrc 0 pulse({grest} {gpeak} 100n 1n 1n 10n 1)
Rg gsrc {gnode} 10
.control
tran 0.1n 700n 0 0.5n
let isup = -i(vdd) - i(vpad)
meas tran ipk max isup from=100n to=700n
meas tran iend find isup at=612n
wrdata {wave} isup v({gnode})
quit
.endc
.end
