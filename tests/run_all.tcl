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
# Minutes of each simulation of one signoff run, from its deck to its log
proc run_minutes {name} {
    set rows {}
    foreach deck [glob -nocomplain build/signoff/$name/spec/*/*/run.sp] {
        set log [file join [file dirname $deck] run.log]
        if {![file exists $log]} {
            lappend rows [list [file dirname $deck] -1]
            continue
        }
        lappend rows [list [file dirname $deck] [expr {([file mtime $log] - [file mtime $deck]) / 60.0}]]
    }
    return [lsort -real -decreasing -index 1 $rows]
}

foreach config $configs {
    set name [file rootname [file tail $config]]
    set log build/test/signoff_$name.log
    puts "signoff run $config (log in $log)"
    set started [clock seconds]
    lassign [run sh -c "signoff run $config > $log 2>&1"] status text
    set wall [expr {([clock seconds] - $started) / 60.0}]
    set handle [open $log]
    set output [read $handle]
    close $handle
    puts $output
    # The verdict line names the configuration after the verdict itself
    set last [lindex [split [string trim $output] \n] end]
    record "signoff $name" [expr {$status == 0 && [regexp {^SIGNOFF (PASS|OPEN) } "$last "]}] "($last)"

    # Simulation minutes, each ngspice run on one core
    set total 0.0
    set rows [run_minutes $name]
    puts "\nsimulation minutes of signoff run $config:"
    foreach row $rows {
        lassign $row folder minutes
        puts [format "  %6.2f  %s" $minutes [file join {*}[lrange [file split $folder] end-1 end]]]
        set total [expr {$total + max($minutes, 0)}]
    }
    puts [format "  %d runs, %.1f minutes of simulation, %.1f minutes of wall time" [llength $rows] $total $wall]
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
