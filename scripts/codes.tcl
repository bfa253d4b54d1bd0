# ---------------------------------------------------------------------------
# codes.tcl   ideal codes and code error after one offset
# ---------------------------------------------------------------------------

namespace eval codes {
    variable bits 10
}

proc codes::number {value what} {
    if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
        error "$what is not a number: '$value'"
    }
    return $value
}

# Ideal code of a 10-bit converter: floor(vin x 1024 / vref), clipped
proc codes::ideal {vin {vref 1.0}} {
    variable bits
    number $vin "input"
    set full [expr {1 << $bits}]
    set code [expr {int(floor($vin * $full / $vref))}]
    return [expr {min($full - 1, max(0, $code))}]
}

# Worst code error after the one offset that minimises it (the mid-range of
# the raw errors). Returns {offset worst}.
proc codes::error_after_offset {codes ideals} {
    if {[llength $codes] == 0 || [llength $codes] != [llength $ideals]} {
        error "need equal, non-empty lists of codes and ideal codes"
    }
    set errors {}
    foreach code $codes ideal $ideals {
        number $code "code"
        number $ideal "ideal code"
        lappend errors [expr {double($code) - $ideal}]
    }
    set low  [tcl::mathfunc::min {*}$errors]
    set high [tcl::mathfunc::max {*}$errors]
    set offset [expr {($high + $low) / 2.0}]
    return [list $offset [expr {($high - $low) / 2.0}]]
}

# Samples {frame vin code} against the ideal codes of their inputs.
# Returns {ideals offset worst}.
proc codes::sample_errors {samples} {
    set codes {}
    set ideals {}
    foreach sample $samples {
        lassign $sample frame vin code
        lappend codes $code
        lappend ideals [ideal $vin]
    }
    return [list $ideals {*}[error_after_offset $codes $ideals]]
}

# Lines "KEYWORD n1 n2 .." of a bench log, each with exactly count numbers.
# Returns the lists of numbers in log order.
proc codes::read_records {path keyword count} {
    if {![file readable $path]} {
        error "no log at $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set records {}
    foreach line [split $text \n] {
        if {![regexp "^\\s*$keyword\\s" $line]} {
            continue
        }
        if {[catch {llength $line} words] || $words != $count + 1} {
            error "garbled $keyword line: '$line'"
        }
        set numbers {}
        foreach word [lrange $line 1 end] {
            lappend numbers [number $word "a field of '$line'"]
        }
        lappend records $numbers
    }
    return $records
}

# Lines "sample FRAME VIN CODE". Returns {frame vin code} triples.
proc codes::read_samples {path} {
    set samples {}
    foreach record [read_records $path sample 3] {
        lassign $record frame vin code
        if {abs($code - round($code)) > 1e-6} {
            error "code of frame $frame is not an integer: $code"
        }
        lappend samples [list [expr {int($frame)}] $vin [expr {int(round($code))}]]
    }
    return $samples
}

# Minutes from writing the deck (run.sp) to now, for a post script that
# runs straight after its simulation
proc codes::run_minutes {folder} {
    set deck [file join $folder run.sp]
    if {![file exists $deck]} {
        error "no deck at $deck"
    }
    return [expr {([clock seconds] - [file mtime $deck]) / 60.0}]
}
