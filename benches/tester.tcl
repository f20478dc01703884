# Deck runs shared by the osc and trim benches. Each run is one ngspice session in
# $SIGNOFF_DIR, with the corner's header and the cells that signoff hands over.

set root [pwd]
set dir $env(SIGNOFF_DIR)
set env(PYTHONPATH) $root
set gate_s 6.4e-6

# ngspice lowers the case of sim_args, so the counter's image is linked into the run folder
cd $dir
file delete freq_counter_cosim.vvp
file link -symbolic freq_counter_cosim.vvp [file join $root build freq_counter_cosim.vvp]
set stream [open [file join $root benches testmode.inc]]
set testmode [string map [list {$ROOT/build/freq_counter_cosim.vvp} ./freq_counter_cosim.vvp {$ROOT} $root] [read $stream]]
close $stream

set fixture "
.include $env(SIGNOFF_HEADER)
.include $env(SIGNOFF_NETLIST)
.include $root/build/dhole_biquad.spice
.include $root/benches/common.inc
vsrc vsig 0 dc {vcm_in} ac 1"

# A deck starts as its own ngspice process, so that the runs of one bench can overlap.
# Its messages on stderr go to a file of their own, so that none can fall inside a
# printed figure on stdout.
proc spice_start {name body} {
    global dir
    set deck [file join $dir $name.sp]
    set stream [open $deck w]
    puts $stream "* dhole-biquad tester run, $name"
    puts $stream $body
    puts $stream ".end"
    close $stream
    set errors [file join $dir $name.err]
    set channel [open "|ngspice -b $deck 2>$errors" r]
    lappend ::spice_runs $channel
    set ::spice_errors($channel) $errors
    return $channel
}

# The run's stdout, once ngspice has ended without an error on either stream; the log
# holds stdout, then stderr.
proc spice_finish {name channel} {
    global dir
    set ::spice_runs [lsearch -all -inline -exact -not $::spice_runs $channel]
    set text [read $channel]
    set failed [catch {close $channel}]
    set errors $::spice_errors($channel)
    unset ::spice_errors($channel)
    if {[catch {open $errors r} stream]} {
        error "ngspice left no stderr file for $name: $stream"
    }
    set messages [read $stream]
    close $stream
    file delete $errors
    set log [file join $dir $name.log]
    set stream [open $log w]
    puts -nonewline $stream $text
    puts $stream "\n* stderr"
    puts -nonewline $stream $messages
    close $stream
    if {$failed} {
        error "ngspice failed on $name; see $log"
    }
    foreach line [split "$text\n$messages" \n] {
        if {[regexp {^\s*(Error|ERROR)\y|Timestep too small|simulation\(s\) aborted|already run} $line]} {
            error "ngspice reported '$line' in $name; see $log"
        }
    }
    return $text
}

# a run that is started and never finished, such as the trim's unused second count
proc spice_drop {channel} {
    set ::spice_runs [lsearch -all -inline -exact -not $::spice_runs $channel]
    catch {exec kill {*}[pid $channel]}
    catch {close $channel}
    catch {file delete $::spice_errors($channel)}
    unset -nocomplain ::spice_errors($channel)
}

# A bench body that fails stops the runs it left behind, which would otherwise
# keep their cores long after the bench has exited.
set spice_runs {}
proc bench {body} {
    if {[catch {uplevel 1 $body} message options]} {
        foreach channel $::spice_runs {
            spice_drop $channel
        }
        return -options $options $message
    }
}

proc spice {name body} {
    return [spice_finish $name [spice_start $name $body]]
}

proc value {text name} {
    if {![regexp -line "^$name\\s*=\\s*(\\S+)\\s*$" $text -> number] || ![string is double -strict $number]} {
        error "no value '$name = number' in the log"
    }
    return $number
}

# test mode at a code with freq_counter acting; extra lines may change temperature or supply
# The tester has no analog source, so vin sits at 0 V behind the 1 kOhm.
proc count_start {name code {extra ""}} {
    global fixture testmode dir
    set raw [file join $dir $name.raw]
    set deck [string map [list {$RAW} $raw] $testmode]
    return [spice_start $name "$fixture\n$extra\n.param code=$code vcm_in=0\n$deck"]
}

proc count_finish {name channel} {
    global gate_s dir
    set raw [file join $dir $name.raw]
    set text [spice_finish $name $channel]
    set result [dict create]
    foreach figure {iref_ua done_us count duty_pct} {
        dict set result $figure [value $text $figure]
    }

    # test_en rises at 0.5 us; the oscillation is taken as settled from 8 to 10.5 us,
    # which holds at least 20 cycles down to 8 MHz
    if {[catch {exec python3 -m meas.start $raw --node v(xdut.v2) --enable 0.5e-6 --settled 8e-6 10.5e-6} envelope]} {
        error "no steady oscillation in $name: $envelope"
    }
    foreach figure {start_us amplitude_mvpp} {
        dict set result $figure [value $envelope $figure]
    }
    # A run that settles without oscillating still ends its gate and may count a few
    # start-up edges, so a swing below 20 mVpp fails as well.
    if {[dict get $result amplitude_mvpp] < 20} {
        error "no steady oscillation in $name: v2 swings [dict get $result amplitude_mvpp] mVpp from 8 to 10.5 us"
    }
    dict set result frequency [expr {[dict get $result count] / (2.0 * $gate_s)}]
    return $result
}

proc count_run {name code {extra ""}} {
    return [count_finish $name [count_start $name $code $extra]]
}

# mismatch samples, from the corner's header
proc mismatch_sample {} {
    global env
    set stream [open $env(SIGNOFF_HEADER)]
    set header [read $stream]
    close $stream
    return [regexp -line {^\.param MC_MM_SWITCH=1\s*$} $header]
}

# normal-mode response at a code: f0_mhz (against the vin pin), f0_source_mhz (against the
# source behind 1 kOhm), f3db_mhz, peaking_db, gain_db; extra lines as in count_run
proc ac_run {name code {extra ""}} {
    global fixture dir
    spice $name "$fixture
$extra
.param code=$code
vten test_en 0 0
.control
op
ac dec 100 100k 200meg
write [file join $dir $name.raw] v(vsig) v(vin) v(xdut.v2) v(vout)
.endc"
    set text [exec python3 -m meas.ac [file join $dir $name.raw] --in v(vin) --mid v(xdut.v2) --out v(vout) --source v(vsig)]
    set result [dict create]
    foreach figure {f0_mhz f0_source_mhz f3db_mhz peaking_db gain_db} {
        dict set result $figure [value $text $figure]
    }
    return $result
}
