# ---------------------------------------------------------------------------
# crossings_doc.test   reading of rows, values and logs for doc/crossings.rst
# ---------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts crossings_doc.tcl]

set count 0
proc text_file {text} {
    return [makeFile $text crossings_[incr ::count].txt]
}

test rows-only-spec {only [[spec]] tables become rows, with their keys} -body {
    set path [text_file "include = \"x\"\n\[\[corner\]\]\nname = \"tt\"\n\[\[spec\]\]\nname   = \"a\"\nfigure = \"b.c\"  # note\nmax    = 4\nunit   = \"mV\"\n\[\[bench\]\]\nname = \"b\"\n\[\[spec\]\]\nname = \"d\"\nfigure = \"b.e\"\nmin = -1\ncorners = \[\"tt\", \"ss_cold\"\]\n"]
    set rows [crossings::read_rows [list $path]]
    list [llength $rows] [dict get [lindex $rows 0] name] [dict get [lindex $rows 0] max] \
        [dict get [lindex $rows 0] unit] [dict get [lindex $rows 1] corners]
} -result {2 a 4 mV {tt ss_cold}}

test rows-of-project {the project's configurations give the block rows} -body {
    set rows [crossings::read_rows [list [file join $here .. signoff beazc.toml]]]
    set names {}
    foreach row $rows {
        lappend names [dict get $row name]
    }
    list [expr {"timing_strobe_late" in $names}] [expr {"caparray_ratio" in $names}]
} -result {1 1}

test limits-words {both bars and the unit} -body {
    crossings::limit_words [dict create min 5 max 15 unit ns]
} -result {at least 5, at most 15 ns}

test within-bars {a value is judged against each bar it has} -body {
    list [crossings::within [dict create max 12] 12.07] [crossings::within [dict create min 8] 7.76] \
         [crossings::within [dict create min 8 max 12] 9.5]
} -result {0 0 1}

test values-csv {values.csv by row and corner, quoted places too} -body {
    set path [text_file "row,where,value,unit,netlist\nzcd_tau,ss_cold_hv,0.31,ns,schematic\ng,\"tt, 3sigma of 30 samples\",7.9,,schematic\n"]
    set values [crossings::read_values $path]
    list [dict get $values zcd_tau ss_cold_hv] [dict get $values g "tt, 3sigma of 30 samples"]
} -result {{0.31 schematic} {7.9 schematic}}

test values-garbled {a garbled line of values.csv is an error} -body {
    crossings::read_values [text_file "row,where,value,unit,netlist\nonly one field\n"]
} -returnCodes error -match glob -result {garbled line in *}

test printed-figures {a bench's summary line gives its figures} -body {
    set path [text_file "refs ss_cold_hv: vpre_v=0.24988, tau_vcm_ns=12.054\nrow refs_vpre, met: x\n"]
    crossings::printed $path refs ss_cold_hv
} -result {vpre_v 0.24988 tau_vcm_ns 12.054}

test messages-left {lines other than figures and verdicts are kept} -body {
    set path [text_file "refs tt: a=1\nrow x, met: 1\nzcd tt: the run failed: time-out\nNot a sign-off. Schematic\n"]
    crossings::messages $path
} -result {{zcd tt: the run failed: time-out}}

test number-format {numbers keep five figures, tiny ones go to exponent form} -body {
    list [crossings::number 12.0712] [crossings::number 2.6945e-11] [crossings::number word]
} -result {12.071 2.69e-11 word}

test sequential-minutes {a run starts at the later of its deck and the end of the run before} -body {
    set base [file join [temporaryDirectory] seq]
    file delete -force $base
    foreach {name deck end} {a 1000 1300 b 1000 1600 c 1300 1660} {
        file mkdir $base/$name
        close [open $base/$name/run.sp w]
        close [open $base/$name/run.log w]
        file mtime $base/$name/run.sp $deck
        file mtime $base/$name/run.log $end
    }
    set timed [crossings::sequential_minutes [list $base/a $base/b $base/c $base/none]]
    list [dict get $timed $base/a] [dict get $timed $base/b] [dict get $timed $base/c] [dict exists $timed $base/none]
} -cleanup {
    file delete -force $base
} -result {5.0 5.0 1.0 0}

cleanupTests
