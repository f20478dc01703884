#!/usr/bin/env tclsh
# Test-mode oscillation at the trim's codes, counted by freq_counter, against the
# normal-mode f0 at the same code and corner.

source [file join [pwd] benches tester.tcl]

# SIGNOFF_CODE (signoff sim --at code=N) narrows the run to other codes
set codes {20 36 52}
if {[info exists env(SIGNOFF_CODE)]} {
    set codes [split $env(SIGNOFF_CODE) ,]
}

foreach code $codes {
    set code [expr {int($code)}]
    set normal [ac_run ac$code $code]
    set test [count_run count$code $code]
    set f0 [expr {[dict get $normal f0_mhz] * 1e6}]
    set error [expr {100.0 * ([dict get $test frequency] / $f0 - 1)}]
    puts "code $code: f0 [dict get $normal f0_mhz] MHz, count [dict get $test count], error $error %"
    puts "iref_ua = [dict get $test iref_ua]"
    puts "f0_mhz = [dict get $normal f0_mhz]"
    puts "count = [dict get $test count]"
    puts "done_us = [dict get $test done_us]"
    puts "amplitude_mvpp = [dict get $test amplitude_mvpp]"
    puts "start_us = [dict get $test start_us]"
    puts "duty_pct = [dict get $test duty_pct]"
    puts "freq_error_pct = $error"
}
