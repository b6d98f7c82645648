* analysis/char_leak.sp -- off-state leakage of each pad-side block at 1.8 V,
* for the term-by-term total in analysis/hand.tcl.  Every block gets 1.8 V by
* a 1 ms ramp and a 2 ms hold (a bare SCR has Vh < 1.8 V: a DC operating
* point could land latched; the ramp starts it off, as power-up does).
*   lk_scr    scr_p alone, anode 1.8 V, cathode 0 (worst: no string)
*   lk_det_hi det_rc_hi, top 1.8 V (pfet off, output low)
*   lk_det_lo det_rc_lo, top 1.8 V over bot (nfet off, output high)
*   lk_dns    pad-to-VSS diode reverse at 1.8 V
*   lk_dpd    pad-to-VDD diode reverse at 1.8 V
.lib {modellib} {corner}
.include {cells}
.option gmin=1e-15
.temp {temp}
Vlk lk 0 pwl(0 0 1m 1.8)
Vl1 lk l1 0
{x_scr_l}
Vl2 lk l2 0
{x_det_l}
Vl3 lk l3 0
Xdns_l 0 l3 sky130_fd_pr__diode_pw2nd_05v5 area={area_dio} perim={perim_dio}
Vl4 lk l4 0
Xdpd_l 0 l4 sky130_fd_pr__diode_pd2nw_05v5 area={area_pd} perim={perim_pd}
Vl5 lk l5 0
{x_det_lo}
.control
stop after {npts_char}
tran 2u 3m
let t_end = time[length(time)-1]
let n_tp = length(time)
print t_end n_tp
meas tran lk_scr find i(vl1) at=3m
meas tran lk_det_hi find i(vl2) at=3m
meas tran lk_dns find i(vl3) at=3m
meas tran lk_dpd find i(vl4) at=3m
meas tran lk_det_lo find i(vl5) at=3m
quit
.endc
.end
