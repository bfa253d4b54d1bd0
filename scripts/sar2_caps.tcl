# ---------------------------------------------------------------------------
# sar2_caps.tcl   stage-2 unit capacitor lines for sar2_dac.sp
# ---------------------------------------------------------------------------

foreach {bit count} {6 64 5 32 4 16 3 8 2 4 1 2 0 1 d 1} {
    if {$bit ne "d"} { puts "\n* b$bit, $count [expr {$count == 1 ? "unit" : "units"}]" } else { puts "\n* Dummy unit" }
    set plate [expr {$bit eq "d" ? "pd" : "p$bit"}]
    for {set i 0} {$i < $count} {incr i} {
        puts [format "xc%s_%02d top2 %s sky130_fd_pr__cap_mim_m3_1 w=1 l=1" $bit $i $plate]
    }
}
