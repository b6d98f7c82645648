# tests/50_report.test -- the report is generated from the results and the
# sign-off (after tests 30 and 40 have produced them), with the client's
# figure beside ours, and every spec row present.
set tcl [info nameofexecutable]
test report_generated_from_results {
    lassign [run $tcl [file join $::etrix_root harness report.tcl]] rc out
    set md [slurp [file join $::build report.md]]
    foreach id {hold_v125 pad_v_pulse settle pwrup_i glitch_latch leak_27 leak_125 area} {
        if {![string match "*| $id |*" $md]} { error "report lacks row $id" }
    }
    if {![string match "*> 1.98 V*" $md]} { error "client figure not printed" }
    if {![string match "*| area | clamp_pad |*PASS*" $md]} { error "area row of clamp_pad not PASS from the layout" }
    if {![string match "*## Post-layout (R+C extraction*| pad_v_pulse | clamp_pad |*" $md]} { error "no post-layout table beside pre-layout" }
    if {![string match "*DDSCR seed*| DUT3 |*" $md]} { error "reference figures not printed beside the TLP results" }
    return [string trim $out]
}
