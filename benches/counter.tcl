#!/usr/bin/env tclsh
# freq_counter's testbench and reset test in Icarus, built from the RTL source in the run folder

set root [pwd]
set dir $env(SIGNOFF_DIR)
set rtl [file join $root rtl freq_counter.sv]
set here [file join $root benches counter]

# compile and run one testbench; its whole output goes to NAME.log
proc icarus {name sources} {
    global dir
    set image [file join $dir $name.vvp]
    set log [file join $dir $name.log]
    if {[catch {exec iverilog -g2012 -o $image {*}$sources 2>@1} text]} {
        error "iverilog failed on $name: $text"
    }
    set failed [catch {exec vvp -n $image 2>@1} text]
    set stream [open $log w]
    puts -nonewline $stream $text
    close $stream
    if {$failed} {
        error "vvp failed on $name; see $log"
    }
    # the figures are printed once, by figure below
    foreach line [split $text \n] {
        if {![regexp {^\w+ = |\$finish called} $line]} {
            puts $line
        }
    }
    return $text
}

# exactly one 'NAME = integer' line, printed as the bench's figure
proc figure {text name log} {
    set found [regexp -all -inline -line "^$name = (\\d+)\\s*$" $text]
    if {[llength $found] != 2} {
        error "no single '$name = N' line in $log"
    }
    puts "$name = [lindex $found 1]"
}

set bench [icarus counter_tb [list [file join $here osc_model.sv] [file join $here counter_tb.sv] $rtl]]
set reset [icarus reset_tb [list [file join $here reset_tb.sv] $rtl]]
figure $bench failures [file join $dir counter_tb.log]
figure $reset unknown_outputs [file join $dir reset_tb.log]
