* benches/leak.sp -- DC leakage, VDD = {vsup} V, the pad at 0 and at VDD.
* The diode strings are replaced by benches/lib/dstring_subpnp.spice: each
* p+/n-well diode as the vertical substrate pnp it physically is.
* gmin 1e-15 (the default 1e-12 adds ~1.8 pA per junction).
.lib {modellib} {corner}
.include {cells}
.temp {temp}
.option gmin=1e-15 reltol=1e-6 abstol=1e-16
Vdd vdd 0 {vsup}
{dut}
.control
dc Vpad 0 {vsup} {vsup}
let ipad = abs(i(vpad))
let isup = abs(i(vdd))
let ipad_lo = ipad[0]
let ipad_hi = ipad[1]
let isup_lo = isup[0]
let isup_hi = isup[1]
print ipad_lo ipad_hi isup_lo isup_hi
quit
.endc
.end
