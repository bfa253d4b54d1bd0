#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# residue_post.tcl   residue line error and input-referred offset
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] codes.tcl]

set expected 11
set gain     8.0
set folder [expr {[llength $argv] ? [lindex $argv 0] : $env(SIGNOFF_DIR)}]
set log [file join $folder run.log]

set reference [codes::read_records $log reference 2]
if {[llength $reference] != 1} {
    puts stderr "residue: expected one reference line in $log, found [llength $reference]"
    exit 1
}
lassign [lindex $reference 0] vrefl vbase

set samples [codes::read_records $log sample 3]
if {[llength $samples] != $expected} {
    puts stderr "residue: expected $expected samples in $log, found [llength $samples]"
    exit 1
}

# Ideal gain-8 line through VREFL at the bottom of the k1 = 7 range
set outputs {}
set ideals {}
foreach sample $samples {
    lassign $sample frame vin vout
    lappend outputs $vout
    lappend ideals [expr {$vrefl + $gain * ($vin - $vbase)}]
}
lassign [codes::error_after_offset $outputs $ideals] offset worst

puts [format "%-6s %-10s %-10s %-10s %-9s" frame vin_V vout_V ideal_V error_mV]
foreach sample $samples ideal $ideals {
    lassign $sample frame vin vout
    puts [format "%-6d %-10.6f %-10.6f %-10.6f %+8.3f" [expr {int($frame)}] $vin $vout $ideal \
        [expr {1000.0 * ($vout - $ideal - $offset)}]]
}
puts [format "constant removed %+.3f mV at vout" [expr {1000.0 * $offset}]]

puts "linearity_mv = [format %.4f [expr {1000.0 * $worst}]]"
puts "offset_in_mv = [format %.4f [expr {1000.0 * $offset / $gain}]]"
puts "run_minutes = [format %.2f [codes::run_minutes $folder]]"
