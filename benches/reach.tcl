#!/usr/bin/env tclsh
# f0 two codes inside each end of the trim range, at the tester's 27 C and 1.8 V

source [file join [pwd] benches tester.tcl]

foreach code {2 61} {
    set response [ac_run ac$code $code ".temp 27\n.param vdd=1.8"]
    puts "f0_code${code}_mhz = [dict get $response f0_mhz]"
}
