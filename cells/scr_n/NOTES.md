# scr_n notes

scr_n is drawn by the same core as scr_p (`harness/magic/scr_core.tcl`),
so the analysis of the structure, the candidates weighed and the attempts
are those of `cells/scr_p/NOTES.md`. What differs:

* **Trigger node.** The n-trigger is the PNP's n-well (`ntrig`): the PNP
  islands' n+ base rings are the n+ diffusion in the n-well that the STSCR
  paper's N_STSCR draws as its n-trigger (section II-A), wired by metal to
  the NPN tub's collector. The detector pulls it low; the PNP turns on and
  its collector current enters the local substrate (`pw`, under the SUBCUT
  marker), which metal takes to the NPN p-bases.
* **`pw` is a net of its own only by the SUBCUT marker**, as ptrig is in
  scr_p: the read-back holds the kit's fixed cells, and through their ports
  `sky130_fd_pr__pnp_05v5_W3p40L3p40 pw ntrig an` x 2 and
  `sky130_fd_pr__npn_05v5_W1p00L2p00 ntrig pw cat vss` x 8
  (tests/40_layout.test, `layout_scr_n_topology_from_gds`).
* **Modelling limit.** The bulk substrate resistance (under the n-well
  ring) from `pw` to vss lies
  across the NPN's base and emitter side in silicon (in parallel with r_pw
  to `cat`) and is in no netlist: here it raises the current the trigger
  must draw before the loop latches. See scr_p's notes.
* **Rings.** Besides the p+ guard ring (to vss) an n-well ring with an n+
  tap, tied to the anode, 2.2 um outside the p+ ring where the NPN tubs are
  near: its n-well stays 4.6 um from their deep n-wells (rule 4.5 um); on
  the left, 17 um from them, 0.5 um (it saves 1.7 um of clamp_pad's
  width). The own checks
  (`guardring`, `nring`) ask both rings to enclose the NPN tub, the PNP
  islands and the local substrate.
