# ---------------------------------------------------------------------------
# codes.test   ideal codes, code error and convert log reading
# ---------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts codes.tcl]

# Ideal codes
test ideal-mid {half scale is code 512} -body {
    codes::ideal 0.5
} -result 512

test ideal-quarter {a quarter is 256, not twice or half} -body {
    codes::ideal 0.25
} -result 256

test ideal-floor {just below a level takes the lower code} -body {
    codes::ideal [expr {511.999 / 1024}]
} -result 511

test ideal-clip-high {full scale clips to 1023} -body {
    codes::ideal 1.0
} -result 1023

test ideal-clip-low {a negative input clips to 0} -body {
    codes::ideal -0.01
} -result 0

test ideal-reference {the reference scales the code} -body {
    codes::ideal 0.25 0.5
} -result 512

test ideal-garbled {a word is no input} -body {
    codes::ideal abc
} -returnCodes error -match glob -result {*not a number*}

# Error after one offset
test offset-perfect {a perfect quantiser with an offset has no error} -body {
    codes::error_after_offset {13 515 1003} {10 512 1000}
} -result {3.0 0.0}

test offset-sign {codes above ideal give a positive offset} -body {
    lindex [codes::error_after_offset {12 12} {10 10}] 0
} -result 2.0

test offset-worst {the worst error is half the spread of raw errors} -body {
    codes::error_after_offset {10 12 11} {10 10 10}
} -result {1.0 1.0}

test offset-order {the same worst in either order} -body {
    list [codes::error_after_offset {10 14 11} {10 10 10}] [codes::error_after_offset {11 14 10} {10 10 10}]
} -result {{2.0 2.0} {2.0 2.0}}

test samples-errors {samples give their ideals, offset and worst, in either order} -body {
    list [codes::sample_errors {{2 0.5 515} {3 0.25 255}}] \
         [codes::sample_errors {{3 0.25 255} {2 0.5 515}}]
} -result {{{512 256} 1.0 2.0} {{256 512} 1.0 2.0}}

test samples-garbled {a garbled input fails} -body {
    codes::sample_errors {{2 abc 515}}
} -returnCodes error -match glob -result {*not a number*}

test offset-empty {no codes is an error} -body {
    codes::error_after_offset {} {}
} -returnCodes error -match glob -result {*non-empty*}

test offset-unequal {unequal lists are an error} -body {
    codes::error_after_offset {1 2} {1}
} -returnCodes error -match glob -result {*equal*}

test offset-nan {nan is no code} -body {
    codes::error_after_offset {nan 2} {1 2}
} -returnCodes error -match glob -result {*not a number*}

test offset-inf {an infinite code is no code} -body {
    codes::error_after_offset {2 Inf} {1 2}
} -returnCodes error -match glob -result {*not a number*}

# Logs
test read-six {six samples are read in order} -body {
    set samples [codes::read_samples [file join $here cases convert_six.log]]
    list [llength $samples] [lindex $samples 0] [lindex $samples end]
} -result {6 {2 0.4962 508} {7 0.7133 731}}

test read-garbled {a cut sample line fails} -body {
    codes::read_samples [file join $here cases convert_garbled.log]
} -returnCodes error -match glob -result {*garbled*}

test read-missing {a missing log fails} -body {
    codes::read_samples [file join $here cases no_such.log]
} -returnCodes error -match glob -result {*no log*}

test minutes {minutes since the deck was written} -body {
    set folder [tcltest::makeDirectory minutes]
    set deck [tcltest::makeFile "* deck\n" run.sp $folder]
    file mtime $deck [expr {[clock seconds] - 90}]
    set minutes [codes::run_minutes $folder]
    expr {$minutes >= 1.5 && $minutes < 1.6}
} -cleanup {
    tcltest::removeDirectory minutes
} -result 1

test minutes-missing {a folder without its deck fails} -body {
    codes::run_minutes [file join $here cases]
} -returnCodes error -match glob -result {*no deck*}

# Whole post script
proc post {log} {
    set folder [file join [tcltest::temporaryDirectory] post_[incr ::post_count]]
    file mkdir $folder
    file copy -force $log [file join $folder run.log]
    close [open [file join $folder run.sp] w]
    try {
        exec tclsh [file join $::here .. scripts convert_post.tcl] $folder
    } finally {
        file delete -force $folder
    }
}
set post_count 0

test post-six {the six codes give the known error} -body {
    # ideal 508 984 3 545 286 730, raw errors 0 1 1 1 1 1: offset 0.5, worst 0.5
    regexp -line {^code_error_lsb = (\S+)$} [post [file join $here cases convert_six.log]] -> worst
    set worst
} -result 0.500

test post-five {five samples fail} -body {
    post [file join $here cases convert_five.log]
} -returnCodes error -match glob -result {*expected 6 samples*}

cleanupTests
