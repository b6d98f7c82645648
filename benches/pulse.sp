* benches/pulse.sp -- 20 mA current pulse, 10 ns rise, 200 ns flat top, into
* 'zap' (rails per pad mode, see bench.tcl).  The harness reads the waveform
* and takes the peak voltage and the settling time (into +-10 % of the value
* at the end of the flat top) as spec/spec.tcl defines them.
.lib {modellib} {corner}
.include {cells}
.temp {temp}
* Gear integration: with the trapezoidal rule the NS run (substrate driven
* above every n-well, the wells' substrate pnps in reverse-active) stalled at
* 0.76 ns with the timestep collapsing; gear-2 damps that and ran in seconds.
.option gmin=1e-15 reltol=1e-4 method=gear
{dut}
Iz 0 zap pwl(0 0 10n 20m 210n 20m 220n 0)
.control
tran 0.05n 212n 0 0.2n
meas tran vpk max v(zap) from=0 to=210n
meas tran vfin find v(zap) at=209n
wrdata {wave} v(zap)
quit
.endc
.end
