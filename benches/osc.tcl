#!/usr/bin/env tclsh
# Test-mode oscillation at the trim's codes, counted by freq_counter, against the
# normal-mode f0 at the same code and corner.

source [file join [pwd] benches tester.tcl]

# SIGNOFF_CODE (signoff sim --at code=N) narrows the run to other codes. Mismatch
# samples judge the start only, at the nominal code, to keep the run short.
set codes {20 36 52}
if {[info exists env(SIGNOFF_CODE)]} {
    set codes [split $env(SIGNOFF_CODE) ,]
} elseif {[mismatch_sample]} {
    set codes {36}
}
set codes [lmap code $codes {expr {int($code)}}]

bench {
    # the counts overlap, each in its own ngspice
    foreach code $codes {
        set running($code) [count_start count$code $code]
    }
    foreach code $codes {
        set normal($code) [ac_run ac$code $code]
    }

    foreach code $codes {
        set test [count_finish count$code $running($code)]
        set f0 [expr {[dict get $normal($code) f0_mhz] * 1e6}]
        set error [expr {100.0 * ([dict get $test frequency] / $f0 - 1)}]
        puts "code $code: f0 [dict get $normal($code) f0_mhz] MHz, count [dict get $test count], error $error %"
        puts "iref_ua = [dict get $test iref_ua]"
        puts "f0_mhz = [dict get $normal($code) f0_mhz]"
        puts "count = [dict get $test count]"
        puts "done_us = [dict get $test done_us]"
        puts "amplitude_mvpp = [dict get $test amplitude_mvpp]"
        puts "start_us = [dict get $test start_us]"
        puts "duty_pct = [dict get $test duty_pct]"
        puts "freq_error_pct = $error"
    }
}
