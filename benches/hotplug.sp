* benches/hotplug.sp -- the supply switched on in 10 ns (hot plug): the one
* powered event that fires the detector, and so the string bypass, while a
* supply stands behind the clamp.
* Why: the bypass (det_rc's Xmbyp, 91f90fe) shorts the holding string for
* the detector's on-time, so for that while the clamp's holding voltage is
* the bare SCR's (~1.0-1.1 V), below the supply.  The clamp must still let
* go: the detector releases as rc catches up with the rail, the string comes
* back, and Vh_SCR + k*VD (> 1.98 V) cannot be held from vsup_v.
* Source: vsup_v behind {rsrc} ohm (supply, cable and bond wire), which
* keeps the latched current at tens of mA, the 20 mA pulse row's range.
* Latched = the supply still delivers more than 1 uA at 20 us (t_release by
* hand is < 2 us; the detector's C*dV/dt has long died away).
* uic: the chip is unpowered before the plug, every node at 0 V.
.lib {modellib} {corner}
.include {cells}
.temp {temp}
* Backward Euler (gear, maxord 1): the row reads whether current still
* flows at 20 us, not a waveform, and on one node numbering of the R+C
* extraction (ss -40 C, pad held low) gear-2 left the branch at the SCR's
* turn-off (615 ns) for a non-physical solution with 0.30 A flowing back
* into the supply; BE's damping (or a 2 ns step, 3x slower) kept the
* physical one, pA at 20 us, with VDD's dip the same to 0.2 mV.
.option gmin=1e-15 reltol=1e-4 rshunt=1e15 method=gear maxord=1
* the supply as the deck's own parameter: the runs of one circuit at
* other supplies share one ngspice process (harness/lib.tcl)
.param vsup_v={vsup}
Vs vs 0 pwl(0 0 10n {vsup_v})
Rs vs vdd {rsrc}
{dut}
.control
stop after {npts}
tran 1n 20u 0 10n uic
let t_end = time[length(time)-1]
let n_tp = length(time)
print t_end n_tp
let isup = -i(vs)
meas tran ipk max isup from=0 to=20u
meas tran iend find isup at=20u
meas tran vmin min v(vdd) from=20n to=20u
wrdata {wave} isup v(vdd)
quit
.endc
.end
