* analysis/char_scr.sp -- bare scr_p (k = 0) holding point and one string
* diode's drop, for analysis/hand.tcl ({corner} {temp} rendered by it).
* The SCR is latched by 21 V through 1 kohm (about 20 mA) and the source is
* ramped down to 0.3 V in 200 us (quasi-static: the BJT time constants are
* ns).  Vh_SCR = lowest anode voltage on the latched branch, Ih = current
* just before turn-off (the current falls through 1 uA).
* The diode of the string size is driven by its own current ramp
* 25 mA -> 0.1 mA over the same 195 us: VD read at Ih and at 20 mA.
* v_scr20 / i_scr20: the latched SCR's anode voltage and current at 4 us.
.lib {modellib} {corner}
.include {cells}
.option gmin=1e-15 reltol=1e-4
.temp {temp}
Vsrc src 0 pwl(0 21 5u 21 205u 0.3)
Rsrc src an 1k
{x_scr}
* trigger: 2 mA into the p-trigger for 2 us latches it (no breakdown in the models)
Itrig 0 ptrig pwl(0 0 0.1u 2m 2u 2m 2.1u 0)
Id1 0 da pwl(0 25m 5u 25m 200u 0.1m)
Xd1 da 0 sky130_fd_pr__diode_pd2nw_05v5 area={area_d} perim={perim_d}
.control
stop after {npts_char}
tran 20n 212u
let t_end = time[length(time)-1]
let n_tp = length(time)
print t_end n_tp
let ip = (v(src)-v(an))/1k
meas tran toff when ip=1e-6 fall=1 td=5u
let tpre = toff - 0.2u
meas tran vh_scr min v(an) from=6u to=$&tpre
meas tran ih_scr find ip at=$&tpre
let t_ih = 5u + (25m - ih_scr)/(25m-0.1m)*195u
meas tran vd_ih find v(da) at=$&t_ih
meas tran vd_20m find v(da) at=44u
* the latched SCR near 20 mA, before the ramp-down starts (the bypassed
* clamp's pulse voltage is this plus I*Ron of the bypass)
meas tran v_scr20 find v(an) at=4u
meas tran i_scr20 find ip at=4u
quit
.endc
.end
