# ---------------------------------------------------------------------------
# step_check.test   deck halving and comparison of the step check
# ---------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts step_check.tcl]

proc log_file {lines} {
    return [makeFile [join $lines \n] step_[incr ::log_count].log]
}
set log_count 0

# Forcing periods
test periods-read {every forcing period is read from the texts} -body {
    set texts [list ".param approach_period = 1.236n\n.param step_period = 0.191n" \
                    ".param sample_period = 0.191n\n.param strobe_period = 1.236n\n"]
    step_check::periods $texts {approach_period step_period sample_period strobe_period}
} -result {approach_period 1.236 step_period 0.191 sample_period 0.191 strobe_period 1.236}

test periods-named {only the named periods are kept, the later text's value winning} -body {
    set texts [list ".param approach_period = 1.236n\n.param step_period = 0.191n\n.param strobe_period = 4n" \
                    ".param step_period = 0.5n\n.param sample_period = 0.191n"]
    step_check::periods $texts {approach_period step_period sample_period}
} -result {approach_period 1.236 step_period 0.5 sample_period 0.191}

test periods-missing {a missing forcing period fails} -body {
    step_check::periods [list ".param approach_period = 1.236n\n.param step_period = 0.191n"] \
        {approach_period step_period sample_period}
} -returnCodes error -result {no forcing period sample_period}

# Deck halving
set periods {approach_period 1.236 step_period 0.191 sample_period 0.2 strobe_period 4}

test halve-before-control {halved periods come after the deck's own and before .control} -body {
    set deck "title\n.include \$ROOT/benches/frame.inc\n.param strobe_period = 4n\n.control\ntran 1n 1u\n.endc"
    set text [step_check::halve $deck $periods]
    list [expr {[string first "strobe_period = 2n" $text] > [string first "strobe_period = 4n" $text]}] \
         [expr {[string first "step_period = 0.0955n" $text] < [string first ".control" $text]}] \
         [expr {[string first "sample_period = 0.1n" $text] > 0}] \
         [expr {[string first "approach_period = 0.618n" $text] > 0}]
} -result {1 1 1 1}

test halve-no-frame {a deck without the core's forcing fails} -body {
    step_check::halve "title\n.control\n.endc" $periods
} -returnCodes error -result {deck includes neither frame.inc nor amp.inc}

test halve-amp {a deck on bench controls is halved too} -body {
    set text [step_check::halve "title\n.include \$ROOT/benches/amp.inc\n.control\n.endc" $periods]
    expr {[string first "step_period = 0.0955n" $text] > 0}
} -result 1

test halve-no-control {a deck without a control section fails} -body {
    step_check::halve "title\n.include \$ROOT/benches/frame.inc\n" $periods
} -returnCodes error -result {deck has no control section}

# Netlists of the two runs
test netlists-differ {runs on different netlists fail} -body {
    set full [makeDirectory full_run]
    set halved [makeDirectory halved_run]
    makeFile ".subckt caparray vx\n.ends" cells.spice $full
    makeFile ".subckt caparray vx\nC1 vx 0 1f\n.ends" cells.spice $halved
    step_check::same_netlists residue [file join $full run.log] [file join $halved run.log]
} -returnCodes error -result {residue: the two runs simulate different netlists}

test netlists-same {runs on the same netlists pass} -body {
    set full [makeDirectory full_same]
    set halved [makeDirectory halved_same]
    makeFile ".subckt caparray vx\n.ends" cells.spice $full
    makeFile ".subckt caparray vx\n.ends" cells.spice $halved
    step_check::same_netlists residue [file join $full run.log] [file join $halved run.log]
} -result {}

test netlists-missing {a run without its netlists fails} -body {
    set full [makeDirectory full_none]
    step_check::same_netlists residue [file join $full run.log] [file join $full run.log]
} -returnCodes error -match glob -result {no netlists at *}

# Comparison
test compare-worst-both-orders {the largest change is found whichever frame holds it} -body {
    set first [step_check::compare_vout residue [dict create 2 0.3 3 1.3] [dict create 2 0.3002 3 1.2995]]
    set second [step_check::compare_vout residue [dict create 2 0.3 3 1.3] [dict create 2 0.2995 3 1.3002]]
    list [format %.3f [lindex $first 1]] [format %.3f [lindex $second 1]]
} -result {0.500 0.500}

test compare-sign {a lower halved vout gives a negative change in mV} -body {
    set rows [lindex [step_check::compare_vout residue [dict create 2 0.8] [dict create 2 0.799]] 0]
    format %.3f [lindex $rows 0 4]
} -result -1.000

test compare-frames-differ {runs that measured different frames fail} -body {
    step_check::compare_vout residue [dict create 2 0.3 3 1.3] [dict create 2 0.3]
} -returnCodes error -match glob -result {*different frames*}

test codes-changed {a changed code is reported by its frame} -body {
    step_check::changed_codes [dict create 2 508 3 986] [dict create 2 508 3 985]
} -result 3

test codes-missing {a frame missing from the halved run fails} -body {
    step_check::changed_codes [dict create 2 508 3 986] [dict create 2 508]
} -returnCodes error -match glob -result {*frame 3*}

# Logs
test log-read {sample lines give a value for each frame} -body {
    set path [log_file {"sample 2 0.4375 0.300100" "noise" "sample 3 0.5625 1.300200"}]
    step_check::by_frame $path sample 3
} -result {2 0.300100 3 1.300200}

test log-garbled {a garbled sample line fails} -body {
    step_check::by_frame [log_file {"sample 2 0.4375 abc"}] sample 3
} -returnCodes error -match glob -result {*not a number*}

test log-empty {a log without the keyword fails} -body {
    step_check::by_frame [log_file {"nothing here"}] vout 2
} -returnCodes error -match glob -result {no vout lines*}

test log-missing {a missing log fails} -body {
    step_check::by_frame /nonexistent/run.log sample 3
} -returnCodes error -match glob -result {no log at*}

cleanupTests
