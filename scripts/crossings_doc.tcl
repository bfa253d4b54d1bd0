#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# crossings_doc.tcl   doc/crossings.rst from the runs of make crossings
# ---------------------------------------------------------------------------
# Reads the rows of the configurations, the block runs in
# build/crossings/blocks, the power-up run in build/crossings/power_up and,
# once made, the mismatch run in build/crossings/mismatch. A run that is
# missing or failed is written as such; nothing is left out.

source [file join [file dirname [info script]] codes.tcl]

namespace eval crossings {
    variable configs {signoff/beazc.limits.toml signoff/beazc.toml runs/crossings.toml}
    variable out [expr {[info exists ::env(CROSSINGS_OUT)] ? $::env(CROSSINGS_OUT) : "build/crossings"}]
    variable blocks {caparray comparator zcd timing resamp sar1_dac sar2_dac refs}
    variable corners {ss_cold_hv ff_hot_lv ss_cold_rclow ff_hot_rchigh}
    variable pu_corners {tt ss_cold}
    # Bias nodes of the power-up bench, with the words for each
    variable bias_names {
        xcore.vbn              {vbn, NMOS bias line from resamp}
        xcore.vbp              {vbp, PMOS bias line from resamp}
        xcore.xzcd.xfe.pa      {detector leg A (gain stages)}
        xcore.xzcd.pb          {detector leg B (decision stage)}
        xcore.xzcd.vcas        {detector cascode bias}
        xcore.vcm_s            {vcm_s, filtered VCM}
        xcore.vrefl_s          {vrefl_s, filtered VREFL}
        xcore.vpre             {vpre, 0.25 V preset tap}
        xcore.xresamp.vramp    {vramp, ramp source diode}
    }
}

proc crossings::slurp {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# ---------------------------------------------------------------------------
# Rows: the [[spec]] tables of the TOML files, as a list of dicts. Only the
# one-line keys that the rows use are read.
# ---------------------------------------------------------------------------
proc crossings::toml_value {text} {
    set text [string trim $text]
    if {[regexp {^"(.*)"$} $text -> inner]} {
        return [string map {\\\" \"} $inner]
    }
    if {[regexp {^\[(.*)\]$} $text -> inner]} {
        set items {}
        foreach item [split $inner ,] {
            set item [string trim $item]
            if {$item ne ""} {
                lappend items [toml_value $item]
            }
        }
        return $items
    }
    return $text
}

proc crossings::read_rows {paths} {
    set rows {}
    foreach path $paths {
        set row {}
        foreach line [split [slurp $path] \n] {
            set line [string trim $line]
            if {[string match {\[*} $line]} {
                if {[dict size $row]} {
                    lappend rows $row
                }
                set row [expr {$line eq {[[spec]]} ? [dict create file $path] : {}}]
                continue
            }
            if {![dict size $row] || $line eq "" || [string index $line 0] eq "#"} {
                continue
            }
            # Strip a trailing comment outside quotes
            if {[regexp {^(\w+)\s*=\s*(".*?"|\[.*?\]|[^#]*?)\s*(#.*)?$} $line -> key value]} {
                dict set row $key [toml_value $value]
            }
        }
        if {[dict size $row]} {
            lappend rows $row
        }
    }
    return $rows
}

proc crossings::limit_words {row} {
    set words {}
    if {[dict exists $row min]} {
        lappend words "at least [dict get $row min]"
    }
    if {[dict exists $row max]} {
        lappend words "at most [dict get $row max]"
    }
    set text [join $words ", "]
    if {[dict exists $row unit]} {
        append text " [dict get $row unit]"
    }
    if {[dict exists $row stretch] && [dict get $row stretch] eq "true"} {
        append text " (stretch)"
    }
    return $text
}

proc crossings::within {row value} {
    if {[dict exists $row min] && $value < [dict get $row min]} {
        return 0
    }
    if {[dict exists $row max] && $value > [dict get $row max]} {
        return 0
    }
    return 1
}

# ---------------------------------------------------------------------------
# Results of signoff sim: values.csv as a dict row -> where -> value
# ---------------------------------------------------------------------------
proc crossings::read_values {path} {
    set values [dict create]
    if {![file exists $path]} {
        return $values
    }
    set first 1
    foreach line [split [slurp $path] \n] {
        if {$first || [string trim $line] eq ""} {
            set first 0
            continue
        }
        # row,where,value,unit,netlist; where may be quoted
        if {![regexp {^([^,]*),("[^"]*"|[^,]*),([^,]*),([^,]*),(.*)$} $line -> row where value unit netlist]} {
            error "garbled line in $path: '$line'"
        }
        dict set values $row [string trim $where \"] [list $value $netlist]
    }
    return $values
}

# Minutes of one run folder, from its deck to its log; -1 when it has no log
proc crossings::minutes {folder} {
    set deck [file join $folder run.sp]
    set log [file join $folder run.log]
    if {![file exists $deck] || ![file exists $log]} {
        return -1
    }
    return [expr {([file mtime $log] - [file mtime $deck]) / 60.0}]
}

# Minutes of runs made one after another (-j 1). signoff writes each deck
# while the run before it is still going, so a run starts at the later of
# its deck and the end of the run before it, not at its deck. Returns a dict
# folder -> minutes; a folder without a log is left out.
proc crossings::sequential_minutes {folders} {
    set ends {}
    foreach folder $folders {
        if {[file exists $folder/run.sp] && [file exists $folder/run.log]} {
            lappend ends [list $folder [file mtime $folder/run.sp] [file mtime $folder/run.log]]
        }
    }
    set result [dict create]
    set previous 0
    foreach run [lsort -integer -index 2 $ends] {
        lassign $run folder deck end
        dict set result $folder [expr {($end - max($deck, $previous)) / 60.0}]
        set previous $end
    }
    return $result
}

# Figures a bench printed at one corner, from signoff's summary line
# "BENCH CORNER: a=1, b=2", or {} when there is none
proc crossings::printed {log bench corner} {
    if {![file exists $log]} {
        return {}
    }
    foreach line [split [slurp $log] \n] {
        if {[string first "$bench $corner: " $line] == 0} {
            set figures [dict create]
            foreach pair [split [string range $line [string length "$bench $corner: "] end] ,] {
                if {[regexp {^\s*([\w.]+)=(\S+)\s*$} $pair -> name value]} {
                    dict set figures $name $value
                }
            }
            return $figures
        }
    }
    return {}
}

# Lines of signoff's log that are neither a bench's figures nor a row's verdict
proc crossings::messages {log} {
    if {![file exists $log]} {
        return [list "no log at $log: the run was not made"]
    }
    set found {}
    foreach line [split [slurp $log] \n] {
        set line [string trim $line]
        if {$line eq "" || [regexp {^[\w.]+ [\w.]+: \w+=} $line] || [string match "row *" $line]
            || [string match "Not a sign-off*" $line]} {
            continue
        }
        lappend found $line
    }
    return $found
}

proc crossings::first_line {path} {
    if {![file exists $path]} {
        return ""
    }
    return [string trim [lindex [split [slurp $path] \n] 0]]
}

# ---------------------------------------------------------------------------
# reStructuredText helpers
# ---------------------------------------------------------------------------
proc crossings::heading {text char {over 0}} {
    set rule [string repeat $char [string length $text]]
    return [expr {$over ? "$rule\n$text\n$rule\n" : "$text\n$rule\n"}]
}

# A list-table; rows are lists of cells
proc crossings::table {title widths header rows} {
    set lines [list ".. list-table:: $title" "   :header-rows: 1" "   :widths: [join $widths { }]" ""]
    foreach row [linsert $rows 0 $header] {
        set first 1
        foreach cell $row {
            if {$cell eq ""} {
                set cell --
            }
            lappend lines [expr {$first ? "   * - $cell" : "     - $cell"}]
            set first 0
        }
    }
    return "[join $lines \n]\n"
}

# Paragraphs of the text wrapped at 78 columns; literal blocks (lines that
# start with four spaces), list items and tables are kept as they are
proc crossings::wrap {text} {
    set out {}
    foreach line [split $text \n] {
        if {[string length $line] <= 78 || [regexp {^(    |\.\. |   [*:]|     -)} $line]} {
            lappend out $line
            continue
        }
        set indent [expr {[regexp {^(- )} $line] ? "  " : ""}]
        set current ""
        foreach word [regexp -all -inline {\S+} $line] {
            if {$current eq ""} {
                set current $word
            } elseif {[string length "$current $word"] > 78} {
                lappend out $current
                set current "$indent$word"
            } else {
                append current " $word"
            }
        }
        lappend out $current
    }
    return [join $out \n]
}

proc crossings::number {value} {
    if {![string is double -strict $value]} {
        return $value
    }
    if {$value != 0 && (abs($value) < 1e-3 || abs($value) >= 1e5)} {
        return [format %.3g $value]
    }
    return [format %.5g $value]
}

# ---------------------------------------------------------------------------
# Sections
# ---------------------------------------------------------------------------
proc crossings::block_section {rows} {
    variable out
    variable blocks
    variable corners
    set values [read_values $out/blocks/spec/values.csv]
    set log $out/blocks.log
    set command [first_line $out/blocks.cmd]
    set date [first_line $out/blocks.date]
    set text {}

    # Rows of the block benches, in the order of the configurations
    set table_rows {}
    set misses {}
    set unmeasured {}
    foreach row $rows {
        set bench [lindex [split [dict get $row figure] .] 0]
        if {$bench ni $blocks || [dict exists $row samples]} {
            continue
        }
        set cells [list "``[dict get $row name]``" "``$bench``" [limit_words $row]]
        set status met
        foreach corner $corners {
            if {[dict exists $values [dict get $row name] $corner]} {
                lassign [dict get $values [dict get $row name] $corner] value netlist
                set cell [number $value]
                if {![within $row $value]} {
                    append cell " (missed)"
                    set status missed
                    lappend misses [list [dict get $row name] $corner $value $row]
                }
            } else {
                set cell "not measured"
                if {$status eq "met"} {
                    set status "not measured"
                }
                lappend unmeasured [list [dict get $row name] $corner]
            }
            lappend cells $cell
        }
        lappend cells $status
        lappend table_rows $cells
    }

    append text [heading "3. Block benches at the crossings" =] \n
    append text "Every block bench of \`\`signoff/beazc.toml\`\` ran once at each of the four\
        crossings, at the nominal sample, in one command made on $date:\n\n"
    append text "::\n\n    $command\n\n"
    append text "Its log is \`\`build/crossings/blocks.log\`\` and each run's deck and log lie in\
        \`\`build/crossings/blocks/spec/BENCH/CORNER/\`\`. The rows that judge the block benches\
        are listed in Table 3.1 with the figure at each crossing; every figure comes from the\
        schematic netlists (no block is drawn yet) and was made by the run of the row's bench\
        at that crossing in the command above. The comparator's offset row is a 30-sample\
        mismatch row and is left out (\`\`--samples 0\`\`).\n\n"
    append text [table "Table 3.1: block rows at the crossings (schematic)" {14 8 14 10 10 10 10 8} \
        [list Row Bench Limit {*}$corners Status] $table_rows] \n

    # Misses
    append text [heading "3.1 Misses" -] \n
    if {[llength $misses] == 0 && [llength $unmeasured] == 0} {
        append text "No row was missed at any crossing.\n\n"
    } else {
        append text "The figures below, from the same runs on the schematic, miss their rows or were\
            not measured.\n\n"
        foreach miss $misses {
            lassign $miss name corner value row
            append text "- \`\`$name\`\` at $corner: [number $value] [expr {[dict exists $row unit] ? [dict get $row unit] : ""}]\
                against [limit_words $row] (schematic, run \`\`[lindex [split [dict get $row figure] .] 0]/$corner\`\`);\
                the row is the [dict get $row about].\n"
        }
        foreach item $unmeasured {
            lassign $item name corner
            append text "- \`\`$name\`\` at $corner: not measured; signoff's messages are in\
                section 3.3.\n"
        }
        append text \n
    }

    # Runs
    append text [heading "3.2 Runs" -] \n
    append text "Table 3.2 lists each run of the command above with its minutes on a shared\
        8-core machine. The runs were made one at a time (\`\`-j 1\`\`), and signoff\
        writes each deck while the run before it is still going, so a run is timed from\
        the later of its deck and the end of the run before it to the last write of its\
        log.\n\n"
    set folders {}
    foreach bench $blocks {
        foreach corner $corners {
            lappend folders $out/blocks/spec/$bench/$corner
        }
    }
    set timed [sequential_minutes $folders]
    set run_rows {}
    set total 0.0
    foreach bench $blocks {
        set cells [list "``$bench``"]
        foreach corner $corners {
            set folder $out/blocks/spec/$bench/$corner
            set minutes [expr {[dict exists $timed $folder] ? [dict get $timed $folder] : -1}]
            set figures [printed $log $bench $corner]
            if {$minutes < 0} {
                lappend cells "not run"
            } elseif {![dict size $figures]} {
                lappend cells [format "%.2f, no figures" $minutes]
                set total [expr {$total + $minutes}]
            } else {
                lappend cells [format %.2f $minutes]
                set total [expr {$total + $minutes}]
            }
        }
        lappend run_rows $cells
    }
    append text [table "Table 3.2: minutes of each block run" {14 12 12 12 12} [list Bench {*}$corners] $run_rows] \n
    append text [format "The block runs took %.1f minutes of simulation in all.\n\n" $total]

    append text [heading "3.3 Messages" -] \n
    set found [messages $log]
    if {[llength $found]} {
        append text "signoff printed the lines below besides the figures and the rows' verdicts.\n\n::\n\n"
        foreach line $found {
            append text "    $line\n"
        }
        append text \n
    } else {
        append text "signoff printed nothing besides the figures and the rows' verdicts.\n\n"
    }
    return [list $text $total]
}

# Bias lines "bias NODE at_end settled error ok settle drift" of a run log
proc crossings::bias_lines {runlog} {
    set found {}
    foreach line [split [slurp $runlog] \n] {
        if {[regexp {^bias\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> node at_end settled error ok settle drift]
            && [string is double -strict $at_end]} {
            lappend found [list $node $at_end $settled $error $ok $settle $drift]
        }
    }
    return $found
}

# A figure "name = value" that the deck printed, or ""
proc crossings::deck_figure {runlog name} {
    if {[regexp -line "^$name\\s*=\\s*(\\S+)" [slurp $runlog] -> value]} {
        return $value
    }
    return ""
}

proc crossings::power_up_section {rows} {
    variable out
    variable bias_names
    variable pu_corners
    set text [heading "4. Power-up" =]\n
    append text "\`\`benches/power_up.sp\`\` ramps VDD from 0 to its value in 10 us through the\
        pin's 1 ohm, holds the logic's reset until 12 us, 2 us after VDD is up, and then lets\
        the converter convert the six DC inputs of \`\`convert\`\` from frame 0, the first\
        frame after the reset. The references and VIN ramp in proportion with VDD, so no pin\
        rises above VDD. The d_cosim bridges of the other converter benches drive fixed\
        levels of 0 and VDD's final value from t = 0, which would put the full supply on the\
        gates of the core's input buffers while their own supply is a few hundred mV; here\
        each logic output is its 0/1 level times the ramping supply, driven through a kit\
        buffer on that supply. The logic's inputs are read at the bridge's fixed 0.9 V,\
        which differs from half the supply only while the reset holds the logic anyway. The\
        run is made at tt and at ss_cold, one command each:\n\n::\n\n"
    set made {}
    foreach corner $pu_corners {
        set command [first_line $out/power_up/$corner.cmd]
        if {$command eq ""} {
            append text "    (not run at $corner)\n"
            continue
        }
        append text "    $command\n"
        set folder $out/power_up/$corner/spec/power_up/$corner
        if {[file exists $out/power_up/$corner/spec/values.csv] && [file exists $folder/run.log]} {
            lappend made $corner
        }
    }
    append text \n
    set minutes_of [dict create]
    foreach corner $pu_corners {
        set folder $out/power_up/$corner/spec/power_up/$corner
        dict set minutes_of $corner [minutes $folder]
    }
    set run_rows {}
    foreach corner $pu_corners {
        set folder $out/power_up/$corner/spec/power_up/$corner
        set minutes [dict get $minutes_of $corner]
        if {$corner ni $made} {
            set minutes -1
            dict set minutes_of $corner -1
        }
        lappend run_rows [list $corner [first_line $out/power_up/$corner.date] \
            [expr {$minutes < 0 ? "not made" : [format %.1f $minutes]}] "``$folder/``"]
    }
    append text "Table 4.1 lists the runs with the minutes each took, from the time its deck was\
        written to the time its log was last written.\n\n"
    append text [table "Table 4.1: power-up runs" {10 20 10 60} {Corner Started Minutes Folder} $run_rows] \n
    if {![llength $made]} {
        append text "No power-up run was made, so this section has no figures.\n\n"
        return [list $text $minutes_of]
    }

    # Bias nodes, one table a corner
    append text [heading "4.1 Bias nodes" -] \n
    append text "Each bias node is compared at the end of the ramp (10 us) with its settled value,\
        taken 10 ns before the reset is released (11.99 us). A node has reached it when within\
        1 mV; the settling time is the last time before 11.99 us at which the node was more\
        than 1 mV away, and the drift is its move over the last 500 ns before 11.99 us.\n\n"
    set number 2
    foreach corner $made {
        set runlog $out/power_up/$corner/spec/power_up/$corner/run.log
        set bias_rows {}
        foreach record [bias_lines $runlog] {
            lassign $record node at_end settled error ok settle drift
            set words [expr {[dict exists $bias_names $node] ? [dict get $bias_names $node] : $node}]
            lappend bias_rows [list "``$node``" $words [format %.4f $at_end] [format %.4f $settled] \
                [format %+.2f $error] [expr {$ok == 1 ? "yes" : "no"}] [format %.3f $settle] [format %.4f $drift]]
        }
        append text "Table 4.$number gives the bias nodes at $corner (schematic, power-up run at\
            $corner). The supply at the pin was [number [deck_figure $runlog vdda_end]] V at the end\
            of the ramp"
        if {[set inrush [deck_figure $runlog inrush_ma]] ne ""} {
            append text ", and the largest current drawn from it before the release was\
                [number $inrush] mA"
        }
        append text ".\n\n"
        if {![llength $bias_rows]} {
            append text "The run at $corner printed no bias lines.\n\n"
            continue
        }
        append text [table "Table 4.$number: bias nodes after the supply ramp, $corner (schematic)" {14 18 9 9 9 8 9 9} \
            {Node What {At 10 us (V)} {Settled (V)} {Error (mV)} {Within 1 mV} {Last off by 1 mV (us)} {Drift (mV)}} $bias_rows] \n
        incr number
    }

    # Conversions, one column pair a corner
    append text [heading "4.2 First conversions" -] \n
    set per_corner [dict create]
    set offsets {}
    foreach corner $made {
        set runlog $out/power_up/$corner/spec/power_up/$corner/run.log
        if {[catch {codes::read_samples $runlog} samples] || ![llength $samples]} {
            continue
        }
        lassign [codes::sample_errors $samples] ideals offset worst
        dict set per_corner $corner [list $samples $ideals $offset $worst]
        lappend offsets "[format %+.2f $offset] LSB at $corner (worst error after it [format %.2f $worst] LSB)"
    }
    if {![dict size $per_corner]} {
        append text "The runs printed no codes.\n\n"
    } else {
        set header {Frame {VIN (V)} Ideal}
        foreach corner [dict keys $per_corner] {
            lappend header "Code, $corner" "Raw error, $corner" "After offset, $corner"
        }
        set sample_rows {}
        set first [lindex [dict values $per_corner] 0]
        foreach sample [lindex $first 0] ideal [lindex $first 1] {
            lassign $sample frame vin
            set cells [list $frame [format %.5f $vin] $ideal]
            foreach corner [dict keys $per_corner] {
                lassign [dict get $per_corner $corner] samples ideals offset
                set code ""
                foreach other $samples {
                    if {[lindex $other 0] == $frame} {
                        set code [lindex $other 2]
                    }
                }
                if {$code eq ""} {
                    lappend cells "" "" ""
                } else {
                    lappend cells $code [format %+d [expr {$code - $ideal}]] [format %+.2f [expr {$code - $ideal - $offset}]]
                }
            }
            lappend sample_rows $cells
        }
        append text "Table 4.[expr {$number}] lists the codes of the first six conversions after the\
            reset against the ideal floor(1024 VIN / VREF), raw and after the one common offset\
            that minimises the worst error: [join $offsets {; }] (schematic, the power-up runs;\
            the code of frame f is read at h8 of frame f + 1).\n\n"
        set widths [list 6 10 7]
        foreach corner [dict keys $per_corner] {
            lappend widths 8 9 9
        }
        append text [table "Table 4.$number: first conversions after reset (schematic)" $widths $header $sample_rows] \n
        incr number
    }

    # Rows
    append text [heading "4.3 Rows" -] \n
    set header {Row About Limit}
    foreach corner $pu_corners {
        lappend header $corner
    }
    set row_rows {}
    foreach row $rows {
        if {![string match power_up.* [dict get $row figure]]} {
            continue
        }
        set cells [list "``[dict get $row name]``" [dict get $row about] [limit_words $row]]
        foreach corner $pu_corners {
            set values [read_values $out/power_up/$corner/spec/values.csv]
            if {[dict exists $values [dict get $row name] $corner]} {
                set value [lindex [dict get $values [dict get $row name] $corner] 0]
                set word [expr {[within $row $value] ? "met" : "missed"}]
                if {[dict exists $row stretch] && [dict get $row stretch] eq "true"} {
                    set word [expr {$word eq "met" ? "met, stretch" : "not met, stretch"}]
                }
                lappend cells "[number $value] ($word)"
            } elseif {$corner in $made} {
                lappend cells "not measured"
            } else {
                lappend cells "not run"
            }
        }
        lappend row_rows $cells
    }
    append text "Table 4.$number judges the power-up rows of \`\`runs/crossings.toml\`\` on these\
        runs (schematic, the power-up run of each corner). A stretch row is printed and\
        gates nothing.\n\n"
    set widths [list 16 34 14]
    foreach corner $pu_corners {
        lappend widths 12
    }
    append text [table "Table 4.$number: power-up rows (schematic)" $widths $header $row_rows] \n
    foreach corner $made {
        set found [messages $out/power_up/$corner.log]
        if {[llength $found]} {
            append text "signoff printed these lines for the run at $corner besides figures and\
                verdicts:\n\n::\n\n"
            foreach line $found {
                append text "    $line\n"
            }
            append text \n
        }
    }
    return [list $text $minutes_of]
}

proc crossings::mismatch_section {} {
    variable out
    set text [heading "5. Converter on three mismatch seeds" =]\n
    set values [read_values $out/mismatch/spec/values.csv]
    if {[file exists $out/mismatch.cmd] && ![dict exists $values codes_mismatch]} {
        append text "The run was started on [first_line $out/mismatch.date] with:\n\n::\n\n"
        append text "    [first_line $out/mismatch.cmd]\n\n"
        append text "but gave no figure for \`\`codes_mismatch\`\`. signoff printed:\n\n::\n\n"
        foreach line [messages $out/mismatch.log] {
            append text "    $line\n"
        }
        return "$text\n"
    }
    if {![dict size $values]} {
        append text "The configuration holds the run: bench \`\`convert_mm\`\` (the deck of\
            \`\`convert\`\`) with the row \`\`codes_mismatch\`\` (at most 1 LSB at tt on each of\
            three fixed mismatch samples, seeds 1 to 3). It is not made yet. It is\
            made with \`\`make crossings-mismatch\`\`, which runs::\n\n"
        append text "    nice -n 10 signoff sim runs/crossings.toml convert_mm --corner tt -j 2 --out build/crossings/mismatch\n\n"
        append text "This section then gives its figures.\n\n"
        return $text
    }
    append text "The converter ran at tt on three fixed mismatch samples on\
        [first_line $out/mismatch.date] with:\n\n::\n\n    [first_line $out/mismatch.cmd]\n\n"
    set rows {}
    dict for {where pair} [dict get $values codes_mismatch] {
        lappend rows [list $where [number [lindex $pair 0]]]
    }
    append text "Table 5.1 gives the code error after one common offset of each sample (schematic,\
        mismatch run).\n\n"
    append text [table "Table 5.1: code error on three mismatch seeds, tt (schematic)" {40 20} {Where {Code error (LSB)}} $rows] \n
    return $text
}

proc crossings::main {} {
    variable configs
    variable out
    set root [file dirname [file dirname [file normalize [info script]]]]
    cd $root
    set rows [read_rows $configs]

    lassign [block_section $rows] blocks_text block_minutes
    lassign [power_up_section $rows] power_text power_minutes

    set text [heading "beazc crossings" = 1]\n
    append text "Written by \`\`make crossings\`\` (scripts/crossings_doc.tcl) on\
        [clock format [clock seconds] -format %Y-%m-%d -gmt 1] from the runs listed in each\
        section. The configuration is \`\`runs/crossings.toml\`\`, outside \`\`signoff/\`\`, so\
        CI never runs it. Every figure in this document comes from the schematic netlists:\
        no block is drawn or extracted yet.\n\n"

    append text [heading "1. Purpose" =] \n
    append text "Before the corners count as closed, each block's bench is run once at the\
        crossings that the specification's ranges allow (VDD 1.71 to 1.89 V, -40 to 105 C).\
        The sign-off corners pair the slow process with the low supply and high resistors\
        and capacitors, and the fast process with the high supply and low ones; the\
        crossings take the other pairings. A power-up run and a\
        converter run on three mismatch seeds complete the set.\n\n"

    append text [heading "2. Crossings" =] \n
    append text "The four crossings are defined as \`\`\[\[corner\]\]\`\` entries of\
        \`\`runs/crossings.toml\`\` and are listed in Table 2.1. References are 1.0, 0.5, 0.3\
        and 1.3 V at each, as at the sign-off corners.\n\n"
    append text [table "Table 2.1: crossings" {14 8 8 8 10 52} {Crossing Process {VDD (V)} {Temp (C)} {Res, cap} Why} {
        {ss_cold_hv ss 1.89 -40 high {slow devices with the high supply: the timing delay grows with VDD - vbn}}
        {ff_hot_lv ff 1.71 105 low {fast devices with the low supply: the timing delay shrinks}}
        {ss_cold_rclow ss 1.80 -40 low {slow devices against low passives; -40 C, because the ss figures nearest their limits at the sign-off corners are at ss_cold (capture margin 6.5 ns, strobe end margin 4.0 ns, detector delay 2.6 ns, input-gate on-resistance 1458 ohm)}}
        {ff_hot_rchigh ff 1.80 105 high {fast devices against high passives; 105 C, because the ff figures nearest their limits are hot ones (detector firing before the crossing, non-overlap 0.42 ns, fine-slope share 0.29, residue linearity 7.3 mV at ff_hot)}}
    }] \n

    append text $blocks_text
    append text $power_text
    append text [mismatch_section]

    append text [heading "6. Run times" =] \n
    append text "Table 6.1 sums the minutes of the runs behind this document.\n\n"
    set time_rows [list [list "block benches at the crossings" [format %.1f $block_minutes] "32 runs, one at a time"]]
    dict for {corner minutes} $power_minutes {
        if {$minutes >= 0} {
            lappend time_rows [list "power-up at $corner" [format %.1f $minutes] "one run"]
        } else {
            lappend time_rows [list "power-up at $corner" "not run" "not made"]
        }
    }
    set mismatch [lsort [glob -nocomplain $out/mismatch/spec/convert_mm/*/run.sp]]
    if {[llength $mismatch]} {
        set sum 0.0
        foreach deck $mismatch {
            set sum [expr {$sum + max(0, [minutes [file dirname $deck]])}]
        }
        lappend time_rows [list "convert on three mismatch seeds" [format %.1f $sum] \
            "[llength $mismatch] runs, two at a time, each from its deck to its log (high where a deck waited)"]
    } else {
        lappend time_rows [list "convert on three mismatch seeds" "not run" "waits for the time-step change of benches/core.inc"]
    }
    append text [table "Table 6.1: minutes of simulation" {40 15 45} {Run Minutes Note} $time_rows]

    set handle [open doc/crossings.rst w]
    puts -nonewline $handle [wrap $text]
    close $handle
    puts "wrote doc/crossings.rst"
}

if {[info script] eq $::argv0} {
    crossings::main
}
