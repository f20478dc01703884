#!/usr/bin/env tclsh
# Two-code trim as the production tester runs it. We count at codes 16 and 48 at
# 27 C and 1.8 V, fit f0^2 = A + B*I(code) on the DAC's current table, and take the
# code nearest 20 MHz. The code pins are then static, so f0 is measured at that
# code at the corner's own temperature and supply, and drift is not trimmed out.

source [file join [pwd] benches tester.tcl]

set target 20e6
set codes {16 48}

# DAC current table, I0 = 1
proc current {code} {
    return [expr {pow(1.025, $code)}]
}

foreach code $codes {
    set counted [count_run count$code $code ".temp 27\n.param vdd=1.8"]
    set frequency($code) [dict get $counted frequency]
    puts "count_code$code = [dict get $counted count]"
}

lassign $codes low high
set slope [expr {($frequency($high)**2 - $frequency($low)**2) / ([current $high] - [current $low])}]
set offset [expr {$frequency($low)**2 - $slope * [current $low]}]
set best -1
for {set code 0} {$code < 64} {incr code} {
    set square [expr {$offset + $slope * [current $code]}]
    if {$square <= 0} continue
    set miss [expr {abs(sqrt($square) - $target)}]
    if {$best < 0 || $miss < $best_miss} {
        set best $code
        set best_miss $miss
    }
}
if {$best < 0} {
    error "the fit predicts no positive f0 at any code"
}
puts "predicted_mhz = [expr {sqrt($offset + $slope * [current $best]) / 1e6}]"

set trimmed [ac_run ac$best $best]
puts "f0_mhz = [dict get $trimmed f0_mhz]"
puts "f3db_mhz = [dict get $trimmed f3db_mhz]"
puts "code = $best"
