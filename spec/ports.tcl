# spec/ports.tcl -- the port order of every cell that is instanced by
# position: by the benches (harness/bench.tcl builds each DUT line from pin
# names in this order, see inst_line in harness/lib.tcl), by the clamps
# (their child instances in cells/clamp_*/clamp_*.spice), and by the views
# still to be handed over (the tile, the LEF, the Verilog-A model).
#
# Why one place: netgen matches a top cell's pins by name, so a .subckt
# line with two ports exchanged passes LVS, while every positional instance
# of that cell is then wired to the wrong pins.  ports_check (harness/lib.tcl)
# holds this order against the .subckt line of each cell netlist
# (cells/*/*.spice), the R+C wrappers of the post-layout benches
# (build/pex/*.spice) and the port order of each layout's GDS read-back
# (build/layout/<cell>/readback/<cell>.spice; Magic writes the ports in the
# order of their 'port make' indices); bench.tcl refuses to run on a
# disagreement, and tests/42_lvs.test holds every view.
#
# The clamp variants clamp_pad_k<k> / clamp_pwr_k<k> are the clamp's own
# cell (same top cell, same ports) at another string count.
set ports {
    clamp_pad  {pad vdd vss ptrig ntrig cat_p cat_n}
    clamp_pwr  {vdd vss ptrig cat}
    det_rc_hi  {top bot foot trig vss}
    det_rc_lo  {top bot foot trig vss}
    scr_p      {an cat ptrig nw vss}
    scr_pv     {an cat ptrig nw vss}
    scr_n      {an cat ntrig pw vss}
    dstring_k0 {a c vss}
    dstring_k1 {a c vss}
    dstring_k2 {a c vss}
    dstring_k3 {a c vss}
}
