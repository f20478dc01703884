#!/usr/bin/env tclsh
# make trim-sweep: the tester's two-count trim on the model's 64-code sweep, written to doc/trim_sweep.md

set config signoff/biquad.toml
set out build/trim_sweep
set report doc/trim_sweep.md
set corners {tt slow fast}
set targets {}
for {set tenth 160} {$tenth <= 240} {incr tenth 5} {
    lappend targets [expr {$tenth / 10.0}]
}

set nominal 36
set gate_s 6.4e-6

source [file join benches trim_fit.tcl]

# the stand-in for a count: both edges of the model's f0 over the gate, rounded down
proc count {frequency} {
    global gate_s
    return [expr {int(floor(2 * $frequency * $gate_s))}]
}

set commit [exec git rev-parse --short HEAD]
if {[exec git status --porcelain --untracked-files=no] ne ""} {
    append commit " with uncommitted changes"
}
set command [list signoff sim $config model --corner [join $corners ,] --samples 0 -j 2 --out $out]
set failed [catch {exec {*}$command 2>@1} text]

set lines [list "# Trim on the model" ""]
lappend lines "The production tester trims f0 with two counts, at the nominal code 36 and at 20 or 52 on the side of the target that the first count shows, then fits f0² = A + B·I(code) through them in the DAC's current table I(code) = (42/41)^code and takes the code whose predicted f0 is nearest the target. This page runs that procedure on the model bench's 64-code sweep for targets from 16 to 24 MHz, so the fit law and the code step can be seen apart from the count's own errors." ""
lappend lines "The model has no test mode that counts, so a count is stood in for by the model's f0 (the -90 degree point of v2) at that code, as the number of clk_out edges that a 6.4 us gate would hold: two a period, rounded down. The count's own gap to the -90 degree point and its edge uncertainty are not in these figures. The error is the model's f0 at the chosen code against the target." ""
lappend lines "Made by `make trim-sweep` on commit $commit ([clock format [clock seconds] -format %Y-%m-%d -gmt 1]), which ran `[join $command]` and read each corner's model_sweep.csv. Each corner is the sign-off's own (tt 1.8 V and 27 C, slow 1.71 V and -40 C, fast 1.89 V and 85 C), not the tester's 27 C and 1.8 V, and the model's parameters come from the extracted core with the other blocks as schematics." ""

foreach corner $corners {
    lappend lines "## $corner" ""
    set path [file join $out spec model $corner model_sweep.csv]
    if {![file exists $path]} {
        lappend lines "Failed: the model bench left no sweep at $corner." ""
        foreach line [split $text \n] {
            if {[string match "model $corner*" $line]} {
                lappend lines "`$line`" ""
            }
        }
        continue
    }
    set stream [open $path]
    gets $stream
    array unset frequency
    while {[gets $stream line] >= 0} {
        set fields [split $line ,]
        set frequency([lindex $fields 0]) [expr {[lindex $fields 1] * 1e6}]
    }
    close $stream
    if {[array size frequency] != 64} {
        lappend lines "Failed: the sweep at $corner holds [array size frequency] codes, not 64." ""
        continue
    }

    lappend lines [format "The model's f0 runs from %.2f MHz at code 0 to %.2f MHz at code 63, with %.2f MHz at code 36." \
        [expr {$frequency(0) / 1e6}] [expr {$frequency(63) / 1e6}] [expr {$frequency($nominal) / 1e6}]] ""
    lappend lines "| Target (MHz) | Counts | Code | Predicted (MHz) | Model f0 (MHz) | Error (%) | Best code (MHz) |" "|---|---|---|---|---|---|---|"
    set worst 0
    foreach target $targets {
        set target_hz [expr {$target * 1e6}]
        set first [count $frequency($nominal)]
        set second_code [expr {$first / (2 * $gate_s) < $target_hz ? $nominal + 16 : $nominal - 16}]
        set second [count $frequency($second_code)]
        set measured($nominal) [expr {$first / (2 * $gate_s)}]
        set measured($second_code) [expr {$second / (2 * $gate_s)}]

        set fit [trim_fit $nominal $measured($nominal) $second_code $measured($second_code) $target_hz]
        lassign $fit best predicted
        if {[llength $fit] == 0} {
            set best -1
        }

        # the code that the model itself puts nearest the target, for comparison
        set ideal 0
        for {set code 1} {$code < 64} {incr code} {
            if {abs($frequency($code) - $target_hz) < abs($frequency($ideal) - $target_hz)} {
                set ideal $code
            }
        }
        if {$best < 0} {
            lappend lines "| $target | $first, $second at $second_code | none | the fit predicts no positive f0 | | failed | $ideal ([format %.3f [expr {$frequency($ideal) / 1e6}]]) |"
            continue
        }
        set error [expr {100.0 * ($frequency($best) / $target_hz - 1)}]
        if {abs($error) > abs($worst)} {
            set worst $error
        }
        lappend lines [format "| %.1f | %d, %d at %d | %d | %.3f | %.3f | %+.2f | %d (%.3f) |" $target $first $second $second_code \
            $best [expr {$predicted / 1e6}] [expr {$frequency($best) / 1e6}] $error $ideal [expr {$frequency($ideal) / 1e6}]]
    }
    lappend lines "" [format "The largest error at %s is %+.2f%%. The specification's limit after trim is 4%%, for 20 MHz only." $corner $worst] ""
}

if {$failed} {
    lappend lines "## Run" "" "signoff sim exited with an error; its output:" "" "```" [string trim $text] "```" ""
}

set stream [open $report w]
puts $stream [string trimright [join $lines \n]]
close $stream
puts "wrote $report"
