* benches/trigneed.sp -- the trigger current the bare SCR needs to latch,
* by bisection (spec/spec.tcl trig_need_bench holds every number below).
* The SCR alone (its cell, the substrate network of the cells it
* includes), its anode ramped from 0 to {va} V in {tramp} s through {ra}
* ohm: 3 V lies above the bare SCR's holding voltage (about 1 V) and 100
* ohm let a latched SCR carry about the 20 mA of the pulse row; the slow
* ramp injects only junction displacement current (microamperes), and the
* run starts from all nodes at 0 V (uic), so the SCR starts off.  At {ton}
* s a trigger current pulse of {twidth} s (far longer than the SCR's
* regeneration, so the need is the static one) goes into the trigger node
* ({isign} = 1: into the p-trigger of scr_p / scr_pv) or out of it (-1: the
* n-trigger of scr_n).  Latched: more than {ilatch} A from the supply at
* {tjudge} s, long after the trigger ended.  First a run with no trigger (an SCR that latches on
* the ramp alone needs none), then {nbis} bisection steps between 0 and
* {ihi}.  Figures: ilatch0 (the supply current at 2.5 us without trigger),
* ineed (the least current tried that latched), ilow (the largest that did
* not).
.lib {modellib} {corner}
.include {cells}
.temp {temp}
.option gmin=1e-15 reltol=1e-4
Va sup 0 pwl(0 0 {tramp} {va})
Ra sup an {ra}
Itr 0 trg pulse(0 0 {ton} 1n 1n {twidth} 1)
{dut}
.control
stop after {npts}
* the bisection's state in variables (set): a vector made by 'let' lives
* in the plot of the run current at the time and vanishes with the next
* transient
set lo = 0
set hi = {ihi}
set it = 0
alter @itr[pulse] = [ 0 0 {ton} 1n 1n {twidth} 1 ]
tran 1n {tjudge} 0 10n uic
let ia = -i(va)
let ilatch0 = ia[length(ia)-1]
let t_end = time[length(time)-1]
let n_tp = length(time)
print t_end n_tp
echo "bist_0start = $&t_end"
echo "ilatch0 = $&ilatch0"
repeat {nbis}
  let midv = ($lo + $hi)/2
  let ampv = {isign}*midv
  set mid = "$&midv"
  alter @itr[pulse] = [ 0 $&ampv {ton} 1n 1n {twidth} 1 ]
  tran 1n {tjudge} 0 10n uic
  let ia = -i(va)
  let iend = ia[length(ia)-1]
  let tend = time[length(time)-1]
  echo "bis_$it = $mid"
  echo "bisi_$it = $&iend"
  echo "bist_$it = $&tend"
  if iend > {ilatch}
    set hi = "$mid"
  else
    set lo = "$mid"
  end
  let itv = $it + 1
  set it = "$&itv"
end
echo "ineed = $hi"
echo "ilow = $lo"
quit
.endc
.end
