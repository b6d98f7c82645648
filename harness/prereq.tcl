# harness/prereq.tcl -- the flow's set-up step (make prereq, first step of
# make and make test).  A tool that is no Debian package of the version the
# flow needs gives one clear line naming it and how to get it, and the flow
# stops.  The Debian packages the flow needs and a fresh machine of this
# kind may lack are installed here (apt-get update first): gnuplot (the PNG
# plots), tcllib (sha1, the sources' fingerprint in harness/lib.tcl) and
# patch (the test suite plants each layout fault as a patch of a scratch
# copy of the tree, tests/cases/faults/).
source [file join [file dirname [info script]] lib.tcl]
pdk_root
foreach {tool how} {
    ngspice  "ngspice 45 (Debian: apt-get install ngspice, or build from sourceforge release)"
    magic    "Magic 8.3 (Debian: apt-get install magic)"
    netgen   "netgen 1.5 (Debian: apt-get install netgen-lvs)"
    klayout  "KLayout 0.30 (Debian: apt-get install klayout)"
    timeout  "coreutils timeout (Debian: apt-get install coreutils)"
    setarch  "util-linux setarch, for the deterministic extraction (Debian: apt-get install util-linux)"
} {
    if {[auto_execok $tool] eq ""} { die "tool '$tool' not found on PATH: install $how" }
}
set missing {}
if {[auto_execok gnuplot] eq ""} { lappend missing gnuplot gnuplot-nox }
if {[catch {package require sha1}]} { lappend missing tcllib tcllib }
if {[auto_execok patch] eq ""} { lappend missing patch patch }
if {[llength $missing]} {
    set pkgs [dict values $missing]
    if {[auto_execok apt-get] eq ""} { die "[join [dict keys $missing] {, }] missing and no apt-get here: install the Debian package(s) [join $pkgs { }]" }
    puts "prereq: installing [join $pkgs { }] (Debian) for [join [dict keys $missing] {, }]"
    if {[catch {exec apt-get update -q >@stdout 2>@stderr} e] || [catch {exec apt-get install -y -q {*}$pkgs >@stdout 2>@stderr} e]} {
        die "could not install the Debian package(s) [join $pkgs { }] ([lindex [split $e \n] 0]): install them as root with apt-get"
    }
    array unset ::auto_execs
}
if {[auto_execok gnuplot] eq ""} { die "tool 'gnuplot' not found on PATH: install gnuplot (Debian: apt-get install gnuplot-nox), which draws the PNG plots" }
if {[catch {package require sha1}]} { die "tcllib not found by tclsh (package sha1): install tcllib (Debian: apt-get install tcllib)" }
if {[auto_execok patch] eq ""} { die "tool 'patch' not found on PATH: install patch (Debian: apt-get install patch), which plants the test suite's layout faults" }
