* benches/tlp.sp -- one TLP-style pulse: a {level} A rectangular current
* pulse of 100 ns (2 ns edges) into 'zap' from rest.  Every level is its own
* run, as every pulse of a real TLP meets a clamp at rest: in one long run
* the unpowered rail (100 pF, 1 Mohm: tau 100 us) kept charge from pulse to
* pulse 6 us apart and the curve folded back (ND 5.0 V at 30 mA, 3.8 V at
* 40 mA).  Quasi-static voltage = average over 70-90 % of the pulse.
* gear: as benches/pulse.sp.
.lib {modellib} {corner}
.include {cells}
.temp {temp}
.option gmin=1e-15 reltol=1e-4 method=gear
{dut}
Iz 0 zap pwl(0 0 10n 0 12n {level} 110n {level} 112n 0)
.control
tran 0.1n 115n 0 0.5n
meas tran vqs avg v(zap) from=80n to=100n
meas tran vpk max v(zap) from=10n to=110n
quit
.endc
.end
