#!/usr/bin/env tclsh
# Two-count trim as the production tester runs it, then f0 at the chosen code over temperature and supply.

source [file join [pwd] benches tester.tcl]
source [file join $root benches trim_fit.tcl]

set target 20e6
set nominal 36
set tester_conditions ".temp 27\n.param vdd=1.8"

bench {
    # counts at the nominal code and at 16 codes to the side of the target
    # Both candidates for the second count run beside the first, and the one on the
    # other side of the target is stopped unread.
    set below [expr {$nominal - 16}]
    set above [expr {$nominal + 16}]
    foreach code [list $nominal $below $above] {
        set running($code) [count_start count$code $code $tester_conditions]
    }
    set counted [count_finish count$nominal $running($nominal)]
    set frequency($nominal) [dict get $counted frequency]
    puts "count_code$nominal = [dict get $counted count]"
    if {$frequency($nominal) < $target} {
        set second $above
        spice_drop $running($below)
    } else {
        set second $below
        spice_drop $running($above)
    }
    set counted [count_finish count$second $running($second)]
    set frequency($second) [dict get $counted frequency]
    puts "count_code$second = [dict get $counted count]"

    set fit [trim_fit $nominal $frequency($nominal) $second $frequency($second) $target]
    if {[llength $fit] == 0} {
        error "the fit predicts no positive f0 at any code"
    }
    lassign $fit best predicted
    puts "code = $best"
    puts "predicted_mhz = [expr {$predicted / 1e6}]"

    # the code pins stay static from here on
    set readings [list 27 1.8 -40 1.71 -40 1.89 85 1.71 85 1.89]
    foreach {temp vdd} $readings {
        set name ac${best}_t${temp}_v${vdd}
        set trimmed [ac_run $name $best ".temp $temp\n.param vdd=$vdd"]
        puts "reading $name: f0 [dict get $trimmed f0_mhz] MHz"
        puts "f0_mhz = [dict get $trimmed f0_mhz]"
        puts "f3db_mhz = [dict get $trimmed f3db_mhz]"
        if {$temp == 27 && $vdd == 1.8} {
            puts "prediction_error_pct = [expr {100.0 * ($predicted / ([dict get $trimmed f0_mhz] * 1e6) - 1)}]"
        }
    }
}
