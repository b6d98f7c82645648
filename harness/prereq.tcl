# harness/prereq.tcl -- one clear line per missing prerequisite, then stop.
source [file join [file dirname [info script]] lib.tcl]
pdk_root
foreach {tool how} {
    ngspice  "ngspice 45 (Debian: apt-get install ngspice, or build from sourceforge release)"
    magic    "Magic 8.3 (Debian: apt-get install magic)"
    netgen   "netgen 1.5 (Debian: apt-get install netgen-lvs)"
    klayout  "KLayout 0.30 (Debian: apt-get install klayout)"
    timeout  "coreutils timeout"
    gnuplot  "gnuplot (Debian: apt-get install gnuplot-nox), which draws the PNG plots"
} {
    if {[auto_execok $tool] eq ""} { die "tool '$tool' not found on PATH: install $how" }
}
