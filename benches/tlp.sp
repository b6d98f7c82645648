* benches/tlp.sp -- one TLP-style pulse: a level_a rectangular current
* pulse of 100 ns (2 ns edges) into 'zap' from rest.  Every level is its own
* run, as every pulse of a real TLP meets a clamp at rest: in one long run
* the unpowered rail (100 pF, 1 Mohm: tau 100 us) kept charge from pulse to
* pulse 6 us apart and the curve folded back (ND 5.0 V at 30 mA, 3.8 V at
* 40 mA).  Quasi-static voltage = average over 70-90 % of the pulse.
* gear: as benches/pulse.sp.
* uic: the zap meets an unpowered chip, every node at 0 V, which is what
* 'uic' starts from.  Without it the operating point of the floating pad
* and rails is ill-posed (no DC path but the clamp): once the detector got
* its bypass (91f90fe), the ff 125 C PS run converged to a spurious point
* with scr_p's n-well at 5e11 V (the res_xhigh_po body model turns negative
* there) and the pad at -0.7 V, and the pulse measured 7 V (see benches/pulse.sp).
.lib {modellib} {corner}
.include {cells}
.temp {temp}
.option gmin=1e-15 reltol=1e-4 method=gear
{dut}
* the level as the deck's own parameter: the levels of one circuit share
* one ngspice process (harness/lib.tcl)
.param level_a={level}
Iz 0 zap pwl(0 0 10n 0 12n {level_a} 110n {level_a} 112n 0)
.control
stop after {npts}
tran 0.1n 115n 0 0.5n uic
let t_end = time[length(time)-1]
let n_tp = length(time)
print t_end n_tp
meas tran vqs avg v(zap) from=80n to=100n
meas tran vpk max v(zap) from=10n to=110n
quit
.endc
.end
