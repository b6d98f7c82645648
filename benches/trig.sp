* benches/trig.sp -- the detector's trigger current: det_rc_hi (or det_rc_lo) alone, its
* supply 'top' stepped 0 -> 2 V in 10 ns (the pulse's edge), the trigger
* node held at 0 V by an ammeter (the NPN base the current goes into, at
* the bias the hand analysis takes for the pfet: |Vgs| = |Vds| = 2 V while
* the RC node lags).  Figure: the peak current out of the trigger node.
* It stands beside the hand analysis's pfet on-current (harness/xcheck.tcl).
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
