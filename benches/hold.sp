* benches/hold.sp -- DC holding voltage of one clamp path (quasi-static).
* Rendered by harness/bench.tcl (corner, temperature, DUT text); the clamp path runs
* from node 'zap' to ground, other rails per the pad mode (see bench.tcl).
* A current step 0 -> 20 mA (10 ns edge) fires the detector and latches the
* SCR; the current holds to {t_flat} (the flat top: hold_flat in harness/
* bench.tcl, longer where a floating rail must settle) and then ramps to 0
* over 40 us, slow against every device
* time constant (ns; the detector released 0.7 us after the step), and the
* displacement current of a few pF at ~1 V/40 us is 0.1 uA << Ih: DC I-V.
* When the current falls below Ih the SCR turns off and, driven by a current
* source, the voltage runs up: the run stops there ('stop when', above any
* latched voltage).  Vh = lowest zap voltage on the latched branch, Ih = the
* current at turn-off.  (Stopping at turn-off also avoids the kit diode's
* zero series resistance stalling the solver once the string floats.)
* uic: the zap meets an unpowered chip, every node at 0 V, which is what
* 'uic' starts from.  Without it the operating point of the floating pad
* and rails is ill-posed (no DC path but the clamp): once the detector got
* its bypass (91f90fe), the ff 125 C PS run converged to a spurious point
* with scr_p's n-well at 5e11 V (the res_xhigh_po body model turns negative
* there) and the pad at -0.7 V, and the pulse measured 7 V (see benches/pulse.sp).
.lib {modellib} {corner}
.include {cells}
.temp {temp}
* gear: see benches/pulse.sp (trapezoidal stalled with wells forward-biased)
* reltol 1e-3 (the SPICE default): at 1e-4 the post-layout ND trace (R+C
* extraction, floating substrate) crawled at ~1 ns steps near turn-off and
* hit the 240 s timeout at every corner; at 1e-3 it runs in ~2 min.  On the
* pre-layout short set the two settings differ by <= 1.3 mV in Vh and <= 2 %
* in Ih (measured at 3c31003).
* maxord=1 (backward Euler): at gear order 2 the R+C extraction's ND
* traces left the latched branch at turn-off for non-physical points (ramp,
* ff -40 C: 3.60 V -> -0.05 V with 5.8 mA flowing, in one step; load line,
* ss 125 C: 2.58 V -> -0.39 V with 5.4 mA), depending on the extraction's
* node numbering; backward Euler damps that jump and gives the same branch
* (ND ff -40 C post-layout: Vh 3.4984 V both ways, the load line 3.4985 V).
* The quasi-static branch moves by mV per us: first order loses nothing.
* vntol 100 uV (the SPICE default is 1 uV): with VSS floating (clamp_pad
* NDF) the substrate node (100 pF, fed by the string's substrate pnps) and
* the detector's resistor taps dither by a few uV from step to step once
* the current has fallen below ~4.5 mA; at 1 uV the solver chased that
* dither with 27 Newton iterations per step at 0.01-0.08 ns steps: 16 000
* timepoints and 20-30 min for the post-layout trace at ss 125 C.  At
* 100 uV: 2 264 timepoints, 33 s, and Vh 2.52986 V against 2.52999762 V,
* Ih 1.905 mA against 1.90487 mA (0.14 mV, 0.007 %; at 10 uV 2 833
* timepoints, 115 s).  Over the 9 points before and after layout (all 36
* traces each): Vh within 0.4 mV, Ih within one 10 uA step of the ramp.
* 100 uV is 1/1000 of the tracer's 0.1 V turn-off step and 1/20 of the
* harness's 2 mV agreement floor for volts.  The load line
* (benches/hold_ll.sp) keeps the 1 uV default: at 100 uV its pre-layout
* trace of clamp_pwr at ss 125 C left the branch for -0.25 V with 3.25 mA
* flowing (a non-physical point, caught by harness/holdtrace.tcl).
.option gmin=1e-15 reltol=1e-3 vntol=1e-4 method=gear maxord=1
{dut}
Iz 0 zap pwl(0 0 10n 20m {t_flat} 20m {t_end} 0)
* bench-only watch node: follows v(zap) once the ramp-down has begun, so the
* trigger overshoot of the first ns cannot stop the run
Bwatch watch 0 V = time > {t_flat} ? v(zap) : 0
* bench-only turn-off stop: vlow follows v(zap) (1 S into 1 nF, 1 ns) and
* from the ramp-down's start on only downwards, so it holds the branch's lowest voltage; the
* run stops once v(zap) stands 0.3 V above it (the tracer's turn-off is
* 0.1 V, harness/holdtrace.tcl).  Without it a trace ran on to the end of
* the ramp: with VSS floating (NDF) the detector fires on the fast rise at
* turn-off and the SCR latches again and again, 13600 timepoints and 9 min
* at ss 125 C after the layout.  It only senses v(zap): no current is
* taken from the DUT.
Clow vlow 0 1n
Blow vlow 0 I = (time < {t_flat} || v(vlow) > v(zap)) ? (v(vlow) - v(zap)) : 0
Bstop wstop 0 V = time > {t_flat} ? v(vlow) + 0.3 : 100
.control
stop when v(watch) > {vstop}
stop when v(zap) > v(wstop)
stop after {npts}
* maximum step 20 ns: the drive moves by at most 10 uA a step (20 mA over
* 40 us), 1.5 % of the lowest holding current (0.77 mA, PS at ss 125 C), so
* the solver comes to turn-off in small steps.  At 50 ns steps the load
* line of clamp_pad PS at ss 125 C after the layout fell at turn-off from
* 2.31 V to 0.79 V in one 0.7 ns step with 2.3 mA flowing (a non-physical
* point, caught by harness/holdtrace.tcl); at 20 ns it turns off at the
* same 2.3115 V and rises.
tran 50n {t_end} 0 20n uic
let t_end = time[length(time)-1]
let n_tp = length(time)
print t_end n_tp
let ip = 20m - (time - {t_flat})/40u*20m
* the latched voltage 1 us before the ramp-down
meas tran vlatch find v(zap) at={t_latch}
let toff = time[length(time)-1]
let tpre = toff - 0.5u
meas tran vh min v(zap) from={t_flat} to=$&tpre
* Ih: the ramp current at turn-off, the lowest current the clamp holds at
let ih = 20m - (toff - {t_flat})/40u*20m
print ih
* the trace harness/holdtrace.tcl reads: V(zap), the clamp's current (what
* returns through the reference pin's 1 mohm sense resistor; every holding
* DUT has it) and the drive (the source's current)
let iclamp = v(zref)/1m
wrdata {wave} v(zap) iclamp ip
quit
.endc
.end
