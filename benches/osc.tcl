#!/usr/bin/env tclsh
# Test-mode oscillation at the nominal code, counted by freq_counter, against the
# normal-mode f0 at the same code and corner.

source [file join [pwd] benches tester.tcl]

set code 36
set normal [ac_run ac$code $code]
set test [count_run count$code $code]

set f0 [expr {[dict get $normal f0_mhz] * 1e6}]
puts "iref_ua = [dict get $test iref_ua]"
puts "f0_mhz = [dict get $normal f0_mhz]"
puts "count = [dict get $test count]"
puts "done_us = [dict get $test done_us]"
puts "amplitude_mvpp = [dict get $test amplitude_mvpp]"
puts "start_us = [dict get $test start_us]"
puts "freq_error_pct = [expr {100.0 * ([dict get $test frequency] / $f0 - 1)}]"
