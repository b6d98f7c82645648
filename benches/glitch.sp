* benches/glitch.sp -- 0.5 V, 10 ns glitch on a trigger node, supply vsup_v.
* The glitch steps the node by gstep_v (up on a p-trigger, down on an
* n-trigger) for 10 ns (1 ns edges), against the inverter that holds it.
* Latched = the glitched clamp path still conducts more than 1 uA 500 ns
* after the glitch ends.
* The clamp reaches rest the way a chip does: VDD (and a pad held at VDD)
* ramps 0 -> vsup_v in 1 ms (the power-up row shows no trigger on that
* ramp), then the glitch comes at 1.1 ms.  A DC operating point at full
* supply is not used: on the extracted clamp_pwr it converged to a node at
* 7e9 V (the res_xhigh_po body model, r*(1 - 1e-3*|V|), turns negative
* there), and with the pad at VDD the floating cathode node was singular.
* uic: the ramp starts from the unpowered chip, every node at 0 V, which is
* what uic gives.  Without it the R+C extraction at tt -40 C never left
* t = 0.3 ps (time step too small at an internal BJT node, after the initial
* solve with all sources at 0: 6 of 6 runs; with uic 20 s each).
* rshunt 1e15 adds ~2 fA per node at 1.98 V against the 1 uA criterion.
* gear: with the trapezoidal rule the supply current rang +-0.8 uA for
* microseconds after the glitch (a numerical oscillation, not a latch).
.lib {modellib} {corner}
.include {cells}
.temp {temp}
.option gmin=1e-15 reltol=1e-4 rshunt=1e15 method=gear
* supply and glitch step as the deck's own parameters: the runs of one
* circuit at other supplies share one ngspice process (harness/lib.tcl)
.param vsup_v={vsup} gstep_v={gstep}
Vdd vdd 0 pwl(0 0 1m {vsup_v})
{dut}
* The glitch: gstep_v on the trigger node relative to its SCR's emitter
* side ({gref}: the cathode for a p-trigger, the anode for an n-trigger),
* 10 ns with 1 ns edges, from a stiff source through 10 ohm.  A bench switch
* connects the source only while the glitch lasts, so at rest and after the
* glitch the node is left to the clamp.  (Held through 10 ohm at all times,
* as this bench first did, the source shorted the SCR's base after the
* glitch, and even k = 0 with a 3 V glitch could not latch; coupled through
* a DC block, the trailing edge pulled the base off.)
Vp pls 0 pwl(0 0 1.1m 0 1.100001m {gstep_v} 1.100011m {gstep_v} 1.100012m 0)
Bg gsrc 0 V = v({gref}) + v(pls)
Vc sctl 0 pwl(0 0 1.1m 0 1.10000005m 1 1.10001195m 1 1.100012m 0)
Rg gsrc gmid 10
Sg gmid {gnode} sctl 0 swglitch
.model swglitch sw vt=0.5 vh=0.1 ron=1m roff=1e15
.control
stop after {npts}
tran 1n 1.1007m 0 2u uic
let t_end = time[length(time)-1]
let n_tp = length(time)
print t_end n_tp
* the current of the glitched SCR's own path (harness: -i(vdd) for the
* power clamp, -i(vpad) for scr_p pad->VSS, i(vpad) for scr_n VDD->pad);
* the glitch's coupled charge returns through other sources, not counted
let isup = {imeas}
meas tran ipk max isup from=1.1m to=1.1007m
meas tran iend find isup at=1.100512m
wrdata {wave} isup v({gnode})
quit
.endc
.end
