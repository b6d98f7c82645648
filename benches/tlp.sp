* benches/tlp.sp -- TLP-style I-V: {npulse} rectangular current pulses of
* 100 ns (2 ns edges), 6 us apart (the 1 us detector has reset and the SCR
* is off between pulses), stepped in amplitude: {levels}.
* The harness averages v(zap) over 70-90 % of each pulse.
.lib {modellib} {corner}
.include {cells}
.temp {temp}
.option gmin=1e-15 reltol=1e-4
{dut}
Iz 0 zap pwl({pwl})
.control
tran 0.2n {tstop} 0 2n
wrdata {wave} v(zap)
quit
.endc
.end
