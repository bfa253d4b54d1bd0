# ---------------------------------------------------------------------------
# residue.test   residue line error and offset of the residue bench
# ---------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set script [file join $here .. scripts residue_post.tcl]

# A log of the residue bench: vout on the gain-8 line plus a constant, with
# one sample bumped by bump_mv. Residues as in the bench.
proc residue_log {constant_mv bump_mv bump_index {count 11} {reference 1}} {
    set residues {0.0 0.125 0.00125 0.1125 0.00375 0.1 0.025 0.0875 0.0375 0.075 0.0625}
    set folder [file join [tcltest::temporaryDirectory] residue_[incr ::log_count]]
    file mkdir $folder
    set handle [open [file join $folder run.log] w]
    puts $handle "Circuit: beazc residue (written by residue.test)"
    if {$reference} {
        puts $handle "reference 0.3 0.4375"
    }
    for {set index 0} {$index < $count} {incr index} {
        set residue [lindex $residues $index]
        set vout [expr {0.3 + 8.0 * $residue + $constant_mv / 1000.0}]
        if {$index == $bump_index} {
            set vout [expr {$vout + $bump_mv / 1000.0}]
        }
        puts $handle "sample [expr {$index + 2}] [expr {0.4375 + $residue}] $vout"
    }
    close $handle
    close [open [file join $folder run.sp] w]
    return $folder
}
set log_count 0

proc figures {folder} {
    try {
        set text [exec tclsh $::script $folder]
    } finally {
        file delete -force $folder
    }
    regexp -line {^linearity_mv = (\S+)$} $text -> linearity
    regexp -line {^offset_in_mv = (\S+)$} $text -> offset
    # a rounded zero may print as -0.0000
    return [lmap value [list $linearity $offset] {format %.4f [expr {$value + 0.0}]}]
}

test line-exact {a point on the line less a constant has no line error} -body {
    figures [residue_log 0 0 -1]
} -result {0.0000 0.0000}

test line-bump {a 2 mV bump on one point gives 1 mV after the constant} -body {
    # errors 10 mV and one 12 mV: constant 11 mV, worst 1 mV, input offset 11/8
    figures [residue_log 10 2 4]
} -result {1.0000 1.3750}

test line-bump-order {the same bump on the last point gives the same figures} -body {
    figures [residue_log 10 2 10]
} -result {1.0000 1.3750}

test line-sign {a negative constant gives a negative input offset} -body {
    lindex [figures [residue_log -16 0 -1]] 1
} -result -2.0000

test line-missing-sample {ten samples fail} -body {
    figures [residue_log 0 0 -1 10]
} -returnCodes error -match glob -result {*expected 11 samples*}

test line-missing-reference {a log without its reference line fails} -body {
    figures [residue_log 0 0 -1 11 0]
} -returnCodes error -match glob -result {*reference line*}

cleanupTests
