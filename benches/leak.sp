* benches/leak.sp -- leakage at VDD = vsup_v, the pad at 0 and at VDD.
* Two copies of the DUT: one with the pad at 0, one with the pad tied to VDD.
* Both are brought up by a 1 ms ramp and held to 5 ms; the leakage is |I| at
* 5 ms (any residual displacement current of slow internal nodes is included,
* so the figure is an upper bound).  A DC operating point is not used: the
* SCR cathode node between an off SCR and its string is defined only by pA
* junction currents, and the DC solve landed on different (nA) solutions
* for identical bias points.  The ramp reaches the state power-up reaches.
* Every p+/n-well diode (strings, PD pad diode) is its vertical substrate
* pnp here (phys_netlist in harness/lib.tcl).
* gmin 1e-15 (the default 1e-12 adds ~1.8 pA per junction).
.lib {modellib} {corner}
.include {cells}
.temp {temp}
.option gmin=1e-15
* 'dc' is the bias of the second method below (a DC operating point); the
* transient follows the pwl from 0 V
* the supply as the deck's own parameter: the runs of one circuit at
* other supplies share one ngspice process (harness/lib.tcl)
.param vsup_v={vsup}
Vddl vddl 0 dc {vsup_v} pwl(0 0 1m {vsup_v})
Vddh vddh 0 dc {vsup_v} pwl(0 0 1m {vsup_v})
Vpadl padl 0 0
Vpadh padh 0 dc {vsup_v} pwl(0 0 1m {vsup_v})
{dut}
.control
stop after {npts}
* maximum step 20 us (the default, the 2 us print step, forced 2511
* timepoints): the ramp takes 50 steps and the 4 ms hold is DC.  Measured
* at ss 125 C, 1.98 V on clamp_pad: 264 timepoints, the four pin currents
* within 0.03 % of the 2 us run, before and after layout (post-layout run
* 86 s -> 27 s); the DC operating point is the same.
tran 2u 5m 0 20u
let t_end = time[length(time)-1]
let n_tp = length(time)
print t_end n_tp
meas tran ipad_lo find i(vpadl) at=5m
meas tran ipad_hi find i(vpadh) at=5m
meas tran isup_lo find i(vddl) at=5m
meas tran isup_hi find i(vddh) at=5m
* second method: the DC operating point at the same bias (gmin 1e-15), every
* pin's current, beside the ramp-and-hold
op
let op_ipad_lo = vpadl#branch
let op_ipad_hi = vpadh#branch
let op_isup_lo = vddl#branch
let op_isup_hi = vddh#branch
print op_ipad_lo op_ipad_hi op_isup_lo op_isup_hi
quit
.endc
.end
