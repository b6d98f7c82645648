# tests/cases/pnp_gen.tcl -- the x.25 case as sign-off sees it: Magic's
# generator places the kit's fixed PNP cells in a new top cell that holds
# other shapes too, and Magic writes the GDS the way the cell scripts do
# (harness/magic/draw.tcl: newtop, gen_at, finish), so the kit cells'
# bytes are copied from the kit GDS into it.  Run inside Magic:
#
#   ETRIX_ROOT=. ETRIX_OUT=DIR magic -dnull -noconsole \
#       -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc tests/cases/pnp_gen.tcl
#
# writes DIR/pnp_gen.gds: sky130_fd_pr__rf_pnp_05v5_W3p40L3p40 as an nx 2
# array, sky130_fd_pr__rf_pnp_05v5_W0p68L0p68 once, and a metal1 strap.
# DIR must be empty: Magic works there, and 'load' would take a pnp_gen.mag
# it finds in its folder instead of starting a new cell (as signoff.tcl
# runs the cell scripts in a clean folder).
source [file join $::env(ETRIX_ROOT) harness magic draw.tcl]
if {[glob -nocomplain -directory $::env(ETRIX_OUT) *] ne ""} {
    puts "Error: ETRIX_OUT $::env(ETRIX_OUT) is not empty"
    quit -noprompt
}
cd $::env(ETRIX_OUT)
newtop pnp_gen
gen_at sky130_fd_pr__pnp_05v5_W3p40L3p40 q1 3.35 3.35 nx 2
gen_at sky130_fd_pr__pnp_05v5_W0p68L0p68 q2 17.0 1.99
R metal1 0.0 9.0 13.0 9.5
finish pnp_gen
