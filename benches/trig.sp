* benches/trig.sp -- the detector's trigger current: one detector alone,
* its supply 'top' stepped 0 -> 2 V in 10 ns (the pulse's edge), its
* trigger node held by an ammeter at the far rail: det_rc_hi's at 0 V (the
* NPN base its pfet sources into, at the bias the hand analysis takes for
* the pfet: |Vgs| = |Vds| = 2 V while the RC node lags), det_rc_lo's at top
* (the PNP base its nfet sinks from, |Vds| = 2 V).  Figure: the peak
* trigger current, positive in the detector's own sense ({isign}).  It
* stands beside the hand analysis's pfet current (harness/xcheck.tcl) and
* is the numerator of the trigger margin (spec row trig_margin).
.lib {modellib} {corner}
.include {cells}
.temp {temp}
.option gmin=1e-15 reltol=1e-4
Vtop top 0 pwl(0 0 10n 2 1u 2)
Vtrig trig 0 pwl(0 0 10n {vtrig} 1u {vtrig})
* det_rc_hi: top = top, bot = foot = vss = 0, trig = trig, held at 0 V
* (vtrig 0, isign 1: current into the node); det_rc_lo alike with trig held
* at top (vtrig 2, isign -1: current out of the node, into its trigger
* nfet) (harness/bench.tcl builds the line from pin names, spec/ports.tcl)
{dut}
.control
stop after {npts}
tran 0.1n 1u 0 1n
let t_end = time[length(time)-1]
let n_tp = length(time)
print t_end n_tp
let itrig = {isign}*i(vtrig)
meas tran itrig_pk max itrig from=0 to=1u
quit
.endc
.end
