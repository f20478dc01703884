#!/usr/bin/env tclsh
# make corners: each bench once at the crossings of the specification's ranges, written to doc/corners.md

set config signoff/corners.toml
set out build/corners
set report doc/corners.md
set crossings slow_cold_high_supply,fast_hot_low_supply,slow_low_passives,fast_high_passives

# rows that the specification sets at one corner or one process only
set narrow_rows {f0_typical power trim_reach_high trim_reach_low}

# title, then the arguments of signoff sim
set runs [list \
    "Crossings, normal mode" [list ac step hd3 noise startup --corner $crossings --samples 0] \
    "Crossings, test mode at the nominal code" [list osc --corner $crossings --at code=36 --samples 0] \
    "Test mode at the ends of the code range" [list osc --corner slow,fast --at code=0,16,48,63 --samples 0] \
    "Input common mode at slow" [list ac hd3 --corner slow --at vcm_in=0.85,0.95 --samples 0] \
    "Tail headroom at slow, code 63, common mode 0.85 V (schematic core)" [list headroom --corner slow --at code=63 --at vcm_in=0.85 --samples 0 --schematic] \
    "Bias and DAC alone over supply and temperature" [list biasdac --corner tt,slow,fast --at vdd=1.71,1.8,1.89 --at temp=-40,27,85] \
]

set commit [exec git rev-parse --short HEAD]
if {[exec git status --porcelain --untracked-files=no] ne ""} {
    append commit " with uncommitted changes"
}

set lines [list "# Corner-closing runs" ""]
lappend lines "Each bench was run once with `signoff sim $config` at the crossings of the specification's ranges (slow process cold at 1.89 V, fast process hot at 1.71 V, and the passives against the transistors both ways) and at the cases below, on commit $commit ([clock format [clock seconds] -format %Y-%m-%d -gmt 1]), made by `make corners`. Figures are from the extracted core with the other blocks as schematics, except the headroom run, which probes the tails by name on the schematic core. A run that failed is listed with its message. Rows that the specification sets at one corner only (f0_typical, power) and the trim's reach rows are not judged here." ""
lappend lines "| Corner | Process | Supply | Temperature | Resistors and capacitors |" "|---|---|---|---|---|"
lappend lines "| slow_cold_high_supply | ss | 1.89 V | -40 C | high |" "| fast_hot_low_supply | ff | 1.71 V | 85 C | low |"
lappend lines "| slow_low_passives | ss | 1.71 V | -40 C | low |" "| fast_high_passives | ff | 1.89 V | 85 C | high |" ""

set index 0
foreach {title arguments} $runs {
    incr index
    set folder $out/run$index
    set status ok
    if {[catch {exec signoff sim $config {*}$arguments --out $folder 2>@1} text]} {
        set status failed
    }
    lappend lines "## $title" "" "`signoff sim $config [join $arguments]`" ""
    set figures {}
    set failures {}
    set misses {}
    set narrow_misses {}
    foreach line [split $text \n] {
        if {[regexp {^row (\S+), (missed|failed)(.*)$} $line -> row verdict rest]} {
            if {[lsearch -exact $narrow_rows $row] < 0} {
                lappend misses "row $row, $verdict$rest"
            } else {
                lappend narrow_misses $row
            }
        } elseif {[regexp {^(\S+) ([^:]+): (.*)$} $line -> bench where values]} {
            # "none" is a measure that the bench lists in may_fail
            if {[regexp {^(\w+=([-+0-9.eE]+|none)(, )?)+$} $values]} {
                lappend figures "| $bench | $where | [string map {", " "<br>"} $values] |"
            } elseif {$bench ne "row" && ![string match "*mismatch*" $where]} {
                # signoff quotes the failing line of the script; its first line of output says more
                if {[regexp {see (\S+/command\.log)} $values -> log] && [file readable $log]} {
                    set stream [open $log]
                    set first [lindex [split [read $stream] \n] 0]
                    close $stream
                    set values "the bench exited with: [string map [list "[pwd]/" ""] $first]"
                }
                lappend failures "$bench $where: $values"
            }
        }
    }
    if {[llength $figures] > 0} {
        lappend lines "| Bench | Corner and conditions | Figures |" "|---|---|---|" {*}$figures ""
    }
    foreach failure $failures {
        lappend lines "Failed: $failure" ""
    }
    if {[llength $misses] > 0} {
        lappend lines "Rows missed:" ""
        foreach miss $misses {
            lappend lines "- $miss"
        }
        lappend lines ""
    }
    if {$status eq "failed" && [llength $failures] == 0 && [llength $misses] == 0} {
        if {[llength $narrow_misses] > 0} {
            lappend lines "signoff sim exited non-zero only because it judged [join [lsort -unique $narrow_misses] {, }] away from the corner that the specification sets for it." ""
        } else {
            lappend lines "Failed: signoff sim exited with an error." "" "```" [string trim $text] "```" ""
        }
    }
    if {[llength $figures] == 0 && [llength $failures] == 0} {
        lappend lines "Failed: the run printed no figures." ""
    }
}

set stream [open $report w]
puts $stream [join $lines \n]
close $stream
puts "wrote $report"
