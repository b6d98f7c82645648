* benches/pwrup.sp -- 1 ms supply ramp 0 -> 1.8 V; peak current the clamp
* draws from the ramping supply (detector included).  The DUT text ties the
* pad of clamp_pad to the ramping VDD; the cell's vss pin returns through an
* ammeter (Vam_vss), whose current is the harness's second look at the same
* peak.  Measured over the whole ramp from t = 0: the first microsecond holds
* no artefact (ss 125 C, clamp_pad: 2.8 nA at 5 ns rising to the 7.29 nA
* peak at 69 us, the same peak as with the first 1 us left out).
* The run starts from the unpowered state, every node at 0 V (uic), not from
* a DC solution at VDD = 0: there the string variant clamp_pwr_k3 at ff
* 125 C, substrate corner min, took a spurious operating point that drew
* 9 mA from a 0 V supply.  The harness also reads the current at t = 0
* (i0): an unpowered clamp draws none.
.lib {modellib} {corner}
.include {cells}
.temp {temp}
.option gmin=1e-15
Vdd vdd 0 pwl(0 0 1m 1.8 1.2m 1.8)
{dut}
.control
stop after {npts}
tran 0.5u 1.2m 0 2u uic
let t_end = time[length(time)-1]
let n_tp = length(time)
print t_end n_tp
let isup = -i(vdd)
let i0 = isup[0]
echo "i0 = $&i0"
meas tran ipk max isup from=0 to=1.2m
meas tran imn min isup from=0 to=1.2m
let ivss = i(vam_vss)
meas tran ipk_vss max ivss from=0 to=1.2m
wrdata {wave} isup v(vdd)
quit
.endc
.end
