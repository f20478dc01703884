#!/usr/bin/env tclsh
# make gap: the test-mode gap bench at codes 20, 36 and 52 and the three corners, written to doc/gap.md

set config signoff/corners.toml
set out build/gap
set report doc/gap.md
set arguments [list gap --corner tt,slow,fast --at code=20,36,52 --samples 0 --out $out]

set commit [exec git rev-parse --short HEAD]
if {[exec git status --porcelain --untracked-files=no] ne ""} {
    append commit " with uncommitted changes"
}

# a failed run still prints the runs that worked
set status ok
if {[catch {exec signoff sim $config {*}$arguments 2>@1} text]} {
    set status failed
}

set columns {f0_pin_mhz f0_source_mhz small_mhz small_gap_pct settled_mhz settled_gap_pct compression_pct swing_mvpp}
set rows {}
set failures {}
foreach line [split $text \n] {
    if {![regexp {^gap (\S+) code=([0-9.]+): (.*)$} $line -> corner code values]} continue
    set code [expr {int($code)}]
    if {![regexp {^(\w+=[-+0-9.eE]+(, )?)+$} $values]} {
        lappend failures "$corner, code $code: [string map [list "[pwd]/" ""] $values]"
        continue
    }
    set figures [dict create]
    foreach pair [split [string map {", " ,} $values] ,] {
        lassign [split $pair =] name value
        dict set figures $name $value
    }
    set row "| $corner | $code |"
    foreach column $columns {
        if {[dict exists $figures $column]} {
            append row " [format %.4g [dict get $figures $column]] |"
        } else {
            append row " none |"
        }
    }
    lappend rows $row
}

set lines [list "# Test-mode gap" ""]
lappend lines "Made by `make gap` on commit $commit ([clock format [clock seconds] -format %Y-%m-%d -gmt 1]): `signoff sim $config [join $arguments]`, the whole circuit with the extracted core and the other blocks as schematics, outside CI. Each run raises test_en at 0.5 us with vin at 0 V behind 1 kOhm, as the tester does, and runs 6 us without the counter. The small-swing frequency is the mean period of the first cycles of the growing oscillation (swings of 1 to 20 mVpp, before 3 us), the settled frequency and swing are taken from 3 to 6 us, where the counter's gate would be open, and both are compared with the -90 degree point of v2 against the vin pin at the same code (f0 against the 1 kOhm source beside it)." ""
lappend lines "| Corner | Code | f0 at the pin (MHz) | f0 at the source (MHz) | Small-swing (MHz) | Small-swing against f0 (%) | Settled (MHz) | Settled against f0 (%) | Settled against small-swing (%) | Swing at v2 (mVpp) |"
lappend lines "|---|---|---|---|---|---|---|---|---|---|"
lappend lines {*}[lsort -dictionary $rows] ""
lappend lines "A small-swing figure reads none where the oscillation passed no cycle of 1 to 20 mVpp on its way up, because the kick starts it above that." ""
foreach failure $failures {
    lappend lines "Failed: $failure" ""
}
if {$status eq "failed" && [llength $failures] == 0} {
    lappend lines "The run failed: [lindex [split $text \n] end]" ""
}

set stream [open $report w]
puts -nonewline $stream [join $lines \n]
close $stream
puts "wrote $report ([llength $rows] runs, [llength $failures] failed)"
if {$status eq "failed"} {
    exit 1
}
