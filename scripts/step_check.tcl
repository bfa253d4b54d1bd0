#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# step_check.tcl   residue and convert with the event step halved
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] codes.tcl]

namespace eval step_check {
    variable vout_limit_mv 0.3
    variable begin ".. step-check begin"
    variable end   ".. step-check end"
    # Forcing periods of each bench, and the files that set them
    variable names {
        residue {approach_period step_period sample_period}
        convert {approach_period step_period sample_period strobe_period}
    }
    variable sources {
        residue {benches/amp.inc benches/residue.sp}
        convert {benches/frame.inc benches/convert.sp}
    }
}

# Forcing periods in ns, from the .param lines of the given texts; each of
# the names must be found
proc step_check::periods {texts names} {
    set found [dict create]
    foreach text $texts {
        foreach {line name value} [regexp -all -inline -line \
                {^\.param\s+(\w+_period)\s*=\s*([0-9.]+)n\s*$} $text] {
            dict set found $name $value
        }
    }
    set periods [dict create]
    foreach name $names {
        if {![dict exists $found $name]} {
            error "no forcing period $name"
        }
        dict set periods $name [dict get $found $name]
    }
    return $periods
}

# Deck text with every forcing period halved. The last .param of a name
# wins, so the new values go just before the control section.
proc step_check::halve {text periods} {
    if {[string first {.include $ROOT/benches/frame.inc} $text] < 0
            && [string first {.include $ROOT/benches/amp.inc} $text] < 0} {
        error "deck includes neither frame.inc nor amp.inc"
    }
    set at [string first "\n.control\n" $text]
    if {$at < 0} {
        error "deck has no control section"
    }
    set halved {}
    dict for {name value} $periods {
        lappend halved [format ".param %s = %gn" $name [expr {$value / 2.0}]]
    }
    return "[string range $text 0 $at][join $halved \n][string range $text $at end]"
}

# Records {frame value} of one keyword as a dict frame -> value
proc step_check::by_frame {log keyword field} {
    set values [dict create]
    foreach record [codes::read_records $log $keyword $field] {
        dict set values [expr {int([lindex $record 0])}] [lindex $record end]
    }
    if {[dict size $values] == 0} {
        error "no $keyword lines in $log"
    }
    return $values
}

# Rows {bench frame full halved change_mv} of vout, and the worst change
proc step_check::compare_vout {bench full halved} {
    if {[lsort -integer [dict keys $full]] ne [lsort -integer [dict keys $halved]]} {
        error "$bench: the two runs measured different frames"
    }
    set rows {}
    set worst 0.0
    foreach frame [lsort -integer [dict keys $full]] {
        set change [expr {1000.0 * ([dict get $halved $frame] - [dict get $full $frame])}]
        set worst [expr {max($worst, abs($change))}]
        lappend rows [list $bench $frame [dict get $full $frame] [dict get $halved $frame] $change]
    }
    return [list $rows $worst]
}

# The netlists a run simulated, from its cells.spice beside the log
proc step_check::netlists {log} {
    set path [file join [file dirname $log] cells.spice]
    if {![file readable $path]} {
        error "no netlists at $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Both runs of a bench must simulate the same netlists, drawn or not
proc step_check::same_netlists {bench full_log halved_log} {
    if {[netlists $full_log] ne [netlists $halved_log]} {
        error "$bench: the two runs simulate different netlists"
    }
}

# Frames whose code differs between the runs
proc step_check::changed_codes {full halved} {
    set changed {}
    foreach frame [lsort -integer [dict keys $full]] {
        if {![dict exists $halved $frame]} {
            error "frame $frame has no code in the halved run"
        }
        if {[dict get $full $frame] != [dict get $halved $frame]} {
            lappend changed $frame
        }
    }
    return $changed
}

# Section of the design notes between the two markers, replaced
proc step_check::rewrite {path section} {
    variable begin
    variable end
    set handle [open $path]
    set text [read $handle]
    close $handle
    set first [string first $begin $text]
    set last [string first $end $text]
    if {$first < 0 || $last < $first} {
        error "$path has no step-check markers"
    }
    set text "[string range $text 0 [expr {$first - 1}]]$begin\n\n$section\n$end[string range $text [expr {$last + [string length $end]}] end]"
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc step_check::main {} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    cd $root
    file mkdir build/step_check

    variable names
    variable sources
    set periods [dict create]
    foreach bench {residue convert} {
        set texts {}
        foreach file [dict get $sources $bench] {
            set handle [open $file]
            lappend texts [read $handle]
            close $handle
        }
        dict set periods $bench [periods $texts [dict get $names $bench]]
        set handle [open build/step_check/$bench.sp w]
        puts -nonewline $handle [halve [lindex $texts end] [dict get $periods $bench]]
        close $handle
    }
    set handle [open build/step_check/periods w]
    puts $handle $periods
    close $handle

    # Four runs at once, each on its own core
    set channels {}
    foreach bench {residue convert} {
        foreach config {signoff/beazc.toml runs/step_check.toml} {
            lappend channels [open "|signoff sim $config $bench --corner tt 2>@1" r]
        }
    }
    # signoff sim exits non-zero when a row is missed, so the logs decide
    foreach channel $channels {
        puts [read $channel]
        catch {close $channel}
    }
    return [report]
}

proc step_check::report {} {
    variable vout_limit_mv

    set logs [dict create]
    foreach bench {residue convert} {
        dict set logs $bench full build/signoff/beazc.sim.$bench/spec/$bench/tt/run.log
        dict set logs $bench halved build/signoff/step_check.sim.$bench/spec/$bench/tt/run.log
    }

    # Residue levels and convert frames: vout 5 ns before stage 2 samples.
    # The limit holds the residue levels; a convert frame's vout moves by
    # half the span when stage 1 decides the other way near a level.
    set rows {}
    set worst 0.0
    foreach {bench keyword fields} {residue sample 3 convert vout 2} {
        same_netlists $bench [dict get $logs $bench full] [dict get $logs $bench halved]
        set full [by_frame [dict get $logs $bench full] $keyword $fields]
        set halved [by_frame [dict get $logs $bench halved] $keyword $fields]
        lassign [compare_vout $bench $full $halved] found change
        lappend rows {*}$found
        if {$bench eq "residue"} {
            set worst $change
        }
    }
    set changed [changed_codes \
        [by_frame [dict get $logs convert full] sample 3] \
        [by_frame [dict get $logs convert halved] sample 3]]
    if {![file exists build/step_check/periods]} {
        error "no build/step_check/periods from the runs"
    }
    set handle [open build/step_check/periods]
    set periods [string trim [read $handle]]
    close $handle
    set described {}
    dict for {bench values} $periods {
        set each {}
        dict for {name value} $values {
            lappend each "$name $value ns"
        }
        lappend described "$bench [join $each {, }]"
    }

    # Section of the design notes
    set lines {}
    lappend lines "Written by \`\`make step-check\`\` (scripts/step_check.tcl) on\
        [clock format [clock seconds] -format %Y-%m-%d -gmt 1] from \`\`residue\`\`\
        and \`\`convert\`\` at tt, both runs on the same netlists (the drawn array extracted, every other cell its schematic), with the forcing periods of\
        [join $described { and of }] and with each of them halved. The limit of 0.3 mV\
        holds the residue levels, and no convert code may change."
    lappend lines ""
    lappend lines "======== ===== ============ ============ ============"
    lappend lines "Bench    Frame vout (V)     halved (V)   change (mV)"
    lappend lines "======== ===== ============ ============ ============"
    foreach row $rows {
        lassign $row bench frame full halved change
        lappend lines [format "%-8s %-5d %-12.6f %-12.6f %+.3f" $bench $frame $full $halved $change]
    }
    lappend lines "======== ===== ============ ============ ============"
    lappend lines ""
    set verdict [expr {$worst <= $vout_limit_mv && [llength $changed] == 0 ? "met" : "not met"}]
    lappend lines [format "Largest change of a residue level %.3f mV against %.1f mV, codes changed in %s, so the\
        step is %s." $worst $vout_limit_mv \
        [expr {[llength $changed] ? "frames [join $changed {, }]" : "no frame"}] \
        [expr {$verdict eq "met" ? "held small enough" : "not held small enough"}]]
    rewrite doc/design_notes.rst "[join $lines \n]\n"
    puts [join $lines \n]
    return [expr {$verdict eq "met" ? 0 : 1}]
}

# With --report, only the comparison of the last runs
if {[info script] eq $::argv0} {
    if {$argv eq "--report"} {
        cd [file dirname [file dirname [file normalize [info script]]]]
        exit [step_check::report]
    }
    exit [step_check::main]
}
