# tests/cases/kit_write.tcl -- does a cell script's save write back a cell
# that Magic read from outside its draw folder?  The device generators
# place the kit's fixed BJT layouts, which Magic reads from $PDK_ROOT, and
# 'writeall force' would write every loaded cell back where it came from.
# Here the kit's fixed PNP cell is read from ETRIX_KIT, a scratch folder
# put first on Magic's search path that holds a copy of it made by the
# test (tests/40_layout.test), so a save that writes it back changes only
# that copy.  Run inside Magic (in an empty ETRIX_OUT):
#
#   ETRIX_ROOT=. ETRIX_OUT=DIR ETRIX_KIT=KIT magic -dnull -noconsole \
#       -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc tests/cases/kit_write.tcl
source [file join $::env(ETRIX_ROOT) harness magic draw.tcl]
path search [concat $::env(ETRIX_KIT) [path search]]
newtop kit_write
gen_at sky130_fd_pr__pnp_05v5_W3p40L3p40 q1 3.35 3.35
finish kit_write
