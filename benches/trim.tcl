#!/usr/bin/env tclsh
# Two-code trim as the production tester runs it: count at codes 16 and 48 at
# 27 C and 1.8 V, fit f0^2 = A + B*I(code), take the nearest code, then measure
# the normal-mode response at that code at the corner's own temperature and supply.

set root [pwd]
set dir $env(SIGNOFF_DIR)
set header $env(SIGNOFF_HEADER)
set netlist $env(SIGNOFF_NETLIST)

set env(PYTHONPATH) $root
set target 20e6
set codes {16 48}
set gate_s 6.4e-6

# DAC current table, I0 = 1
proc current {code} {
    return [expr {pow(1.025, $code)}]
}

proc spice {name body} {
    global dir
    set deck [file join $dir $name.sp]
    set stream [open $deck w]
    puts $stream "* dhole-biquad trim, $name"
    puts $stream $body
    puts $stream ".end"
    close $stream
    set log [file join $dir $name.log]
    if {[catch {exec ngspice -b $deck >& $log}]} {
        error "ngspice failed on $name; see $log"
    }
    set stream [open $log]
    set text [read $stream]
    close $stream
    foreach line [split $text \n] {
        if {[regexp {^\s*(Error|ERROR)\b|Timestep too small|simulation\(s\) aborted} $line]} {
            error "ngspice reported '$line' in $name; see $log"
        }
    }
    return $text
}

proc value {text name} {
    if {![regexp -line "^$name\\s*=\\s*(\\S+)\\s*$" $text -> number] || ![string is double -strict $number]} {
        error "no value '$name = number' in the log"
    }
    return $number
}

# ngspice lowers the case of sim_args, so the counter's image is linked into the run folder
cd $dir
file delete freq_counter_cosim.vvp
file link -symbolic freq_counter_cosim.vvp [file join $root build freq_counter_cosim.vvp]
set stream [open [file join $root benches testmode.inc]]
set testmode [string map [list {$ROOT/build/freq_counter_cosim.vvp} ./freq_counter_cosim.vvp {$ROOT} $root] [read $stream]]
close $stream

# counts at tester conditions
set common "
.include $header
.include $netlist
.include $root/build/dhole_biquad.spice
.include $root/benches/common.inc
vsrc vsig 0 dc {vcm_in} ac 1"

foreach code $codes {
    set text [spice count$code "$common
.temp 27
.param vdd=1.8
.param code=$code
$testmode"]
    set count($code) [value $text count]
    set frequency($code) [expr {$count($code) / (2.0 * $gate_s)}]
    puts "count_code$code = $count($code)"
}

# fit f0^2 = A + B*I(code)
lassign $codes low high
set slope [expr {($frequency($high)**2 - $frequency($low)**2) / ([current $high] - [current $low])}]
set offset [expr {$frequency($low)**2 - $slope * [current $low]}]
set best -1
for {set code 0} {$code < 64} {incr code} {
    set square [expr {$offset + $slope * [current $code]}]
    if {$square <= 0} continue
    set error [expr {abs(sqrt($square) - $target)}]
    if {$best < 0 || $error < $best_error} {
        set best $code
        set best_error $error
    }
}
if {$best < 0} {
    error "the fit predicts no positive f0 at any code"
}
puts "predicted_mhz = [expr {sqrt($offset + $slope * [current $best]) / 1e6}]"

# normal mode at the chosen code, corner conditions
spice ac$best "$common
.param code=$best
vten test_en 0 0
.control
op
ac dec 100 100k 200meg
write [file join $dir trim_ac.raw] v(vsig) v(xdut.v2) v(vout)
.endc"
set figures [exec python3 -m meas.ac [file join $dir trim_ac.raw] --in v(vsig) --mid v(xdut.v2) --out v(vout)]
puts "f0_mhz = [value $figures f0_mhz]"
puts "f3db_mhz = [value $figures f3db_mhz]"
puts "code = $best"
