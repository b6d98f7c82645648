* benches/glitch.sp -- 0.5 V, 10 ns glitch on a trigger node, supply {vsup} V.
* The glitch source sits at the node's rest level ({grest} V: 0 for a
* p-trigger, VDD for an n-trigger) and steps by {gstep} V for 10 ns (1 ns
* edges) through 10 ohm, i.e. it forces the node against the inverter.
* Latched = the clamp still draws more than 1 uA from the supply 500 ns
* after the glitch ends.
* The clamp reaches rest the way a chip does: VDD (and a pad held at VDD)
* ramps 0 -> {vsup} V in 1 ms (the power-up row shows no trigger on that
* ramp), then the glitch comes at 1.1 ms.  A DC operating point at full
* supply is not used: on the extracted clamp_pwr it converged to a node at
* 7e9 V (the res_xhigh_po body model, r*(1 - 1e-3*|V|), turns negative
* there), and with the pad at VDD the floating cathode node was singular.
* rshunt 1e15 adds ~2 fA per node at 1.98 V against the 1 uA criterion.
* gear: with the trapezoidal rule the supply current rang +-0.8 uA for
* microseconds after the glitch (a numerical oscillation, not a latch).
.lib {modellib} {corner}
.include {cells}
.temp {temp}
.option gmin=1e-15 reltol=1e-4 rshunt=1e15 method=gear
Vdd vdd 0 pwl(0 0 1m {vsup})
{dut}
Vg gsrc 0 pwl(0 0 1m {grest} 1.1m {grest} 1.100001m {gpeak} 1.100011m {gpeak} 1.100012m {grest})
Rg gsrc {gnode} 10
.control
tran 1n 1.1007m 0 2u
let isup = -i(vdd) - i(vpad)
meas tran ipk max isup from=1.1m to=1.1007m
meas tran iend find isup at=1.100512m
wrdata {wave} isup v({gnode})
quit
.endc
.end
