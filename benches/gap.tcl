#!/usr/bin/env tclsh
# Test mode without the counter: the small-swing frequency of the first cycles, the settled
# frequency and swing, against the -90 degree point at the vin pin, at one code a run.

source [file join [pwd] benches tester.tcl]

set code 36
if {[info exists env(SIGNOFF_CODE)]} {
    set code [expr {int($env(SIGNOFF_CODE))}]
}

# test_en at 0.5 us, the counter's gate would open at 3 us
set enable 0.5e-6
set settled {3e-6 6e-6}

bench {
    set raw [file join $dir gap$code.raw]
    set running [spice_start gap$code "$fixture
.param code=$code vcm_in=0
vten test_en 0 pwl(0 0 $enable 0 [expr {$enable + 1e-9}] {vdd})
.control
save v(xdut.v2)
tran 0.1n [lindex $settled 1]
write $raw v(xdut.v2)
.endc"]
    set normal [ac_run ac$code $code]
    spice_finish gap$code $running

    set measure [list python3 -m meas.gap $raw --node v(xdut.v2) --enable $enable --settled {*}$settled]
    # An oscillation that the kick starts above 20 mVpp has no small-swing cycles; its
    # settled figures are still printed, and the table says why the others are missing.
    set small ""
    if {[catch {exec {*}$measure --small 1e-3 20e-3} text]} {
        if {![string match "*cycles between*" $text]} {
            error $text
        }
        puts "no small-swing figure: $text"
        set text [exec {*}$measure --small 0 10]
    } else {
        set small [value $text small_mhz]
    }
    set f0 [dict get $normal f0_mhz]
    set steady [value $text settled_mhz]
    puts "f0_pin_mhz = $f0"
    puts "f0_source_mhz = [dict get $normal f0_source_mhz]"
    puts "settled_mhz = $steady"
    puts "swing_mvpp = [value $text settled_mvpp]"
    puts "settled_gap_pct = [expr {100.0 * ($steady / $f0 - 1)}]"
    if {$small ne ""} {
        puts "small_mhz = $small"
        puts "small_cycles = [value $text small_cycles]"
        puts "small_gap_pct = [expr {100.0 * ($small / $f0 - 1)}]"
        puts "compression_pct = [expr {100.0 * ($steady / $small - 1)}]"
    }
}
