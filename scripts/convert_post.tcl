#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# convert_post.tcl   code table and code error of the convert bench
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] codes.tcl]

set expected 6
set folder [expr {[llength $argv] ? [lindex $argv 0] : $env(SIGNOFF_DIR)}]
set log [file join $folder run.log]

set samples [codes::read_samples $log]
if {[llength $samples] != $expected} {
    puts stderr "convert: expected $expected samples in $log, found [llength $samples]"
    exit 1
}

lassign [codes::sample_errors $samples] ideals offset worst

# Table
puts [format "%-6s %-10s %-6s %-6s %-8s" frame vin_V code ideal error]
foreach sample $samples ideal $ideals {
    lassign $sample frame vin code
    puts [format "%-6d %-10.5f %-6d %-6d %+6.2f" $frame $vin $code $ideal [expr {$code - $ideal - $offset}]]
}
puts [format "common offset %+.2f LSB" $offset]

puts "code_error_lsb = [format %.3f $worst]"
puts "run_minutes = [format %.2f [codes::run_minutes $folder]]"
