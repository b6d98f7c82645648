# dstring layout notes

* One script draws dstring_k0..k3 (ETRIX_TOP).  k >= 1: Magic's
  diode_pd2nw_05v5 generator, w = l = perim_d/4 (checked against area_d),
  13.0 um pitch, metal2 along the row, li/mcon/m1 patch + via1 on the right
  side of each n+ cathode ring.  k = 0: metal1 strip with the rm1 marker
  (res_generic_m1 w = 2, l = 0.5).  Closed p+ ring to vss around each variant.
* Diode units in LVS: the kit's Magic extract rule writes diode area/perim
  with a factor 1e12 / 1e6 that is right only in the ngspice(si) style; in the
  default style (um, as the cell netlists) it comes out as area=1e+14 for
  100 um^2.  harness/signoff.tcl (fix_diode_units) divides those values back,
  only when they carry the factor, and says so in the lvs row.  The si style
  was tried: it fixes the diodes but writes resistor l=5.73u, wrong the other
  way, and netgen ignores .option scale.
