* tests/cases/mesh3x3.spice -- 3x3 grid of 100 ohm resistors, a 1 fF cap from
* every node to vss, device terminals at corners n00 and n22 (the rest
* are network nodes that rc_eliminate must remove).
.subckt mesh n00 n22 vss
R1 n00 n01 100
R2 n00 n10 100
R3 n01 n02 100
R4 n01 n11 100
R5 n02 n12 100
R6 n10 n11 100
R7 n10 n20 100
R8 n11 n12 100
R9 n11 n21 100
R10 n12 n22 100
R11 n20 n21 100
R12 n21 n22 100
C1 n00 vss 1f
C2 n01 vss 1f
C3 n02 vss 1f
C4 n10 vss 1f
C5 n11 vss 1f
C6 n12 vss 1f
C7 n20 vss 1f
C8 n21 vss 1f
C9 n22 vss 1f
Xd1 n00 vss sky130_fd_pr__diode_pw2nd_05v5 area=1 perim=4
Xd2 n22 vss sky130_fd_pr__diode_pw2nd_05v5 area=1 perim=4
.ends mesh
