#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# run_all.tcl   project tests and signoff runs, one closing count
# ---------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set configs $argv
set passed 0
set failed 0
file mkdir build/test

proc record {name ok {detail ""}} {
    global passed failed
    if {$ok} {
        incr passed
        puts "PASS $name"
    } else {
        incr failed
        puts "FAIL $name $detail"
    }
}

# Command output with its exit status: {status text}
proc run {args} {
    set status [catch {exec {*}$args 2>@1} text options]
    if {$status && [lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
        return [list 127 $text]
    }
    return [list $status $text]
}

# ---------------------------------------------------------------------------
# Measurement code
# ---------------------------------------------------------------------------
foreach file [lsort [glob -nocomplain tests/*.test]] {
    lassign [run tclsh $file] status text
    set name [file tail $file]
    if {![regexp -line "^$name:\\s+Total\\s+(\\d+)\\s+Passed\\s+(\\d+)\\s+Skipped\\s+(\\d+)\\s+Failed\\s+(\\d+)" \
              $text -> total good skipped bad]} {
        record $name 0 "(no tcltest summary)\n$text"
        continue
    }
    incr passed $good
    incr failed [expr {$bad + $skipped}]
    puts "[expr {$bad + $skipped ? "FAIL" : "PASS"}] $name: $good of $total"
    if {$bad + $skipped} {
        puts $text
    }
}

# ---------------------------------------------------------------------------
# Logic frame and codes, Icarus
# ---------------------------------------------------------------------------
lassign [run iverilog -g2012 -o build/test/logic_frame_tb tests/logic_frame_tb.sv rtl/beazc_logic.sv] status text
if {$status} {
    record logic_frame 0 "(iverilog)\n$text"
} else {
    lassign [run vvp -n build/test/logic_frame_tb] status text
    set ok [expr {!$status && [regexp -line {^checks = (\d+)$} $text -> checks]
                  && [regexp -line {^failures = (\d+)$} $text -> misses] && $checks >= 1000 && $misses == 0}]
    record logic_frame $ok "\n$text"
}

# ---------------------------------------------------------------------------
# Sign-off, every configuration
# ---------------------------------------------------------------------------
if {[llength $configs] == 0} {
    record signoff 0 "(no configuration given)"
}
foreach config $configs {
    set name [file rootname [file tail $config]]
    set log build/test/signoff_$name.log
    puts "signoff run $config (log in $log)"
    lassign [run sh -c "signoff run $config > $log 2>&1"] status text
    set handle [open $log]
    set output [read $handle]
    close $handle
    puts $output
    # The verdict line names the configuration after the verdict itself
    set last [lindex [split [string trim $output] \n] end]
    record "signoff $name" [expr {$status == 0 && [regexp {^SIGNOFF (PASS|OPEN) } "$last "]}] "($last)"
}

# ---------------------------------------------------------------------------
# Open items
# ---------------------------------------------------------------------------
puts "\nsignoff/pending:"
if {[file exists signoff/pending]} {
    set handle [open signoff/pending]
    puts [read $handle]
    close $handle
} else {
    puts "(none)"
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
