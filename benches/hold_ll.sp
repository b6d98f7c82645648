* benches/hold_ll.sp -- DC holding voltage by a load line: the second method
* beside benches/hold.sp (which drives a current ramp).  A voltage source
* behind {ll_r} ohm steps to {ll_v0} V in 10 ns (the edge fires the
* detector and the SCR latches), holds to 5 us, then ramps down to
* {ll_v1} V at {ll_tend}; the clamp's current follows the load line
* (V(src) - V(zap)) / R.  When it falls below Ih the SCR lets go: behind
* the 1 kohm line V(zap) jumps up to V(src), behind a stiff line the
* current collapses; the run stops at either.  Vh = lowest V(zap) on the
* latched branch, Ih = the load-line current there.  Same DUT text and
* options as the current ramp; only the drive differs.  The line of each
* path, and why, is data in harness/bench.tcl (hold_lines).
* uic: the clamp meets an unpowered chip (see benches/hold.sp).
.lib {modellib} {corner}
.include {cells}
.temp {temp}
* maxord=1 (backward Euler): at gear order 2 the R+C extraction's ND
* traces left the latched branch at turn-off for non-physical points (ramp,
* ff -40 C: 3.60 V -> -0.05 V with 5.8 mA flowing, in one step; load line,
* ss 125 C: 2.58 V -> -0.39 V with 5.4 mA), depending on the extraction's
* node numbering; backward Euler damps that jump and gives the same branch
* (ND ff -40 C post-layout: Vh 3.4984 V both ways, the load line 3.4985 V).
* The quasi-static branch moves by mV per us: first order loses nothing.
* vntol {ll_vntol}: see hold_lines in harness/bench.tcl
.option gmin=1e-15 reltol=1e-3 vntol={ll_vntol} method=gear maxord=1
{dut}
Vsrc src 0 pwl(0 0 10n {ll_v0} 5u {ll_v0} {ll_tend} {ll_v1})
Rsrc src zap {ll_r}
Bwatch watch 0 V = time > 5u ? v(zap) : 0
* bench-only turn-off stop: vlow follows v(zap) (1 S into 1 nF, 1 ns) and
* from 5 us on only downwards, so it holds the branch's lowest voltage; the
* run stops once v(zap) stands 0.3 V above it (the tracer's turn-off is
* 0.1 V, harness/holdtrace.tcl).  Without it a trace ran on to the end of
* the ramp: with VSS floating (NDF) the detector fires on the fast rise at
* turn-off and the SCR latches again and again, 13600 timepoints and 9 min
* at ss 125 C after the layout.  It only senses v(zap): no current is
* taken from the DUT.
Clow vlow 0 1n
Blow vlow 0 I = (time < 5u || v(vlow) > v(zap)) ? (v(vlow) - v(zap)) : 0
Bstop wstop 0 V = time > 5u ? v(vlow) + 0.3 : 100
* bench-only collapse stop: behind a stiff line V(zap) cannot run away at
* turn-off (it stays within Ih x R of V(src)); the run stops once the
* line's current has stood below 50 uA (the tracer's collapse, harness/
* holdtrace.tcl), the SCR off
Bgone wgone 0 V = (time > 5u && v(src) - v(zap) < 50u*{ll_r}) ? 1 : 0
.control
stop when v(watch) > {vstop}
stop when v(zap) > v(wstop)
stop when v(wgone) > 0.5
stop after {npts}
* maximum step {ll_step}.  On the 1 kohm line 20 ns: the drive moves by
* at most 10 uA a step (20 mA over 40 us), 1.5 % of the lowest holding current (0.77 mA, PS at ss 125 C), so
* the solver comes to turn-off in small steps.  At 50 ns steps the load
* line of clamp_pad PS at ss 125 C after the layout fell at turn-off from
* 2.31 V to 0.79 V in one 0.7 ns step with 2.3 mA flowing (a non-physical
* point, caught by harness/holdtrace.tcl); at 20 ns it turns off at the
* same 2.3115 V and rises.  The stiff line's step: hold_lines in
* harness/bench.tcl.
tran 50n {ll_tend} 0 {ll_step} uic
let t_end = time[length(time)-1]
let n_tp = length(time)
print t_end n_tp
let ip = (v(src) - v(zap))/{ll_r}
meas tran vlatch find v(zap) at=4u
* the trace harness/holdtrace.tcl reads: V(zap), the line's current and the
* drive (the source's voltage)
wrdata {wave} v(zap) ip v(src)
quit
.endc
.end
