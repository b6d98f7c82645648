# tests/cases/npn_gen.tcl -- the kit.cells case as sign-off sees it: the
# kit's fixed NPN cell placed the way the SCR cells place it
# (harness/magic/draw.tcl place_fixed, as harness/magic/scr_core.tcl does)
# in a new top cell that holds other shapes too, and the GDS written the way
# the cell scripts write it (newtop, finish), so the kit cell's bytes are
# copied from the kit GDS into it.  Run inside Magic:
#
#   ETRIX_ROOT=. ETRIX_OUT=DIR magic -dnull -noconsole \
#       -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc tests/cases/npn_gen.tcl
#
# writes DIR/npn_gen.gds: sky130_fd_pr__rf_npn_05v5_W1p00L2p00 as a 2 x 2
# array at the kit's step, and a metal1 strap.  DIR must be empty (see
# tests/cases/pnp_gen.tcl).
source [file join $::env(ETRIX_ROOT) harness magic draw.tcl]
if {[glob -nocomplain -directory $::env(ETRIX_OUT) *] ne ""} {
    puts "Error: ETRIX_OUT $::env(ETRIX_OUT) is not empty"
    quit -noprompt
}
cd $::env(ETRIX_OUT)
newtop npn_gen
place_fixed sky130_fd_pr__npn_05v5_W1p00L2p00 q1 0.0 0.0 2 2
R metal1 0.0 19.0 13.0 19.5
finish npn_gen
