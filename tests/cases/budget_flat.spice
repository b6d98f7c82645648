* tests/cases/budget_flat.spice -- a case for the flattener of
* harness/budget.tcl (tests/57_budget.test): two levels of own subckts, a
* kit device (a subckt this text does not define), R and C cards, a card
* continued on a '+' line, an extraction's terminal nodes (a.t1, a pin's
* net behind a wiring R) and a C card between two pins' nets.
* 'outer' is instanced by the DUT line of the test:
*   Xdut vdd vdd dvss tp outer
* (pad and vdd on the supply node vdd, vss on dvss, tap on tp), so
*  - xi1.* and xi2.* are inner's cards under their instances' paths;
*  - inner's pin a is pad in xi1 and vdd in xi2, both on the supply;
*  - xi1.a.t1 is a node of its own on the supply net (behind xi1.rw);
*  - n1, inner's mid and the kit device's nodes keep their paths.
.subckt inner a b vss
Xq b a vss sky130_fd_pr__pnp_05v5_W3p40L3p40
+ m=2
R1 a mid 1k
C1 mid vss 1p
Rw a a.t1 0.5
C2 a.t1 vss 2f
.ends inner
.subckt outer pad vdd vss tap
Xi1 pad n1 vss inner
Xi2 vdd n1 vss inner
Rsub1 n1 vss 7596 tc1=0.00735 tc2=1.47e-05
D1 vss pad dmod area=2
Cp pad vdd 1f
Rtap tap n1 10k
.ends outer
