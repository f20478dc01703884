# Reading the model bench's ngspice output and fitting the model's parameters

# complex numbers as {re im}
proc cadd {a b} {list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]}
proc csub {a b} {list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]}
proc cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}
proc cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br * $br + $bi * $bi}]
    list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]
}
proc cneg {a} {list [expr {-[lindex $a 0]}] [expr {-[lindex $a 1]}]}
proc cabs {a} {expr {hypot([lindex $a 0], [lindex $a 1])}}
proc carg {a} {expr {atan2([lindex $a 1], [lindex $a 0])}}

# gm/(1 + j*omega*tau) from a complex value: {gm tau}
# A lead (negative tau) cannot be a pole, so it fails here rather than being dropped.
proc pole_fit {value omega what} {
    lassign $value re im
    if {$re <= 0} {
        error "$what has no positive real part ($re)"
    }
    set x [expr {-$im / $re}]
    if {$x < 0} {
        error "$what leads by [expr {-atan($x) * 180 / acos(-1)}] degrees, which one pole cannot fit"
    }
    return [list [expr {[cabs $value] * sqrt(1 + $x * $x)}] [expr {$x / $omega}]]
}

# capacitors on v1 and v2 in the core's netlist: MIM devices by instance path, for
# ngspice to read with the corner's model and mismatch, and wiring by value
proc node_capacitors {path} {
    set stream [open $path]
    set text [string map {"\n+" " "} [read $stream]]
    close $stream
    set result [dict create mim_v1 {} mim_v2 {} mim_cc {} wire_v1 0 wire_v2 0 wire_cc 0]
    set scope ""
    foreach line [split $text \n] {
        set words [string tolower [regexp -all -inline {\S+} $line]]
        if {[lindex $words 0] eq ".subckt"} {
            set scope [lindex $words 1]
            continue
        }
        if {[lindex $words 0] eq ".ends"} {
            set scope ""
            continue
        }
        switch -- $scope {
            core {set prefix xdut.xcore}
            test_pair {set prefix xdut.xcore.xt}
            default continue
        }
        set name [lindex $words 0]
        set ends [lrange $words 1 2]
        set on_v1 [expr {"v1" in $ends && $scope eq "core"}]
        set on_v2 [expr {"v2" in $ends}]
        if {!$on_v1 && !$on_v2} continue
        set group [expr {$on_v1 && $on_v2 ? "cc" : ($on_v1 ? "v1" : "v2")}]
        if {[string match x* $name] && [lindex $words 3] eq "sky130_fd_pr__cap_mim_m3_1"} {
            if {[regexp {\sm=(\S+)} " [join $words]" -> count] && $count != 1} {
                error "MIM $name has m=$count, which the sum does not count"
            }
            dict lappend result mim_$group "@c.$prefix.$name.c1\[capacitance\]"
        } elseif {[string match c* $name]} {
            dict set result wire_$group [expr {[dict get $result wire_$group] + [lindex $words 3]}]
        }
    }
    if {[llength [dict get $result mim_v1]] == 0 || [llength [dict get $result mim_v2]] == 0} {
        error "no MIM capacitors on v1 and v2 in $path"
    }
    return $result
}

# wrdata columns: frequency, then re and im of each vector
proc read_grid {path count} {
    set stream [open $path]
    set text [read $stream]
    close $stream
    set rows {}
    foreach line [split $text \n] {
        set numbers [regexp -all -inline {\S+} $line]
        if {[llength $numbers] == 0} continue
        if {[llength $numbers] != 3 * $count} {
            error "$path: a row of [llength $numbers] numbers, expected [expr {3 * $count}]"
        }
        foreach number $numbers {
            if {![string is double -strict $number]} {
                error "$path: '$number' is not a number"
            }
        }
        set values {}
        for {set index 0} {$index < $count} {incr index} {
            lappend values [lrange $numbers [expr {3 * $index + 1}] [expr {3 * $index + 2}]]
        }
        lappend rows [list [lindex $numbers 0] $values]
    }
    if {[llength $rows] < 3} {
        error "$path: [llength $rows] frequencies, too few to interpolate"
    }
    return $rows
}

# every vector of a grid at frequency, linear in f, so that pure C and G are exact
proc at_frequency {rows frequency} {
    for {set index 0} {$index < [llength $rows] - 1} {incr index} {
        lassign [lindex $rows $index] f0 values0
        lassign [lindex $rows $index+1] f1 values1
        if {$frequency >= $f0 && $frequency <= $f1} {
            set share [expr {($frequency - $f0) / ($f1 - $f0)}]
            return [lmap a $values0 b $values1 {
                list [expr {[lindex $a 0] + $share * ([lindex $b 0] - [lindex $a 0])}] \
                     [expr {[lindex $a 1] + $share * ([lindex $b 1] - [lindex $a 1])}]
            }]
        }
    }
    error "[expr {$frequency / 1e6}] MHz lies outside the small-signal grid"
}

# -90 degree point of v2 against the input with v1 and v2 free, from the three-port Y
# (ports 1 and 2 on v1 and v2, port 3 on the input), linear in log f between points
proc grid_f0 {rows} {
    set previous {}
    set offset 0
    foreach row $rows {
        lassign $row frequency values
        lassign $values y11 y12 y13 y21 y22 y23
        set det [csub [cmul $y11 $y22] [cmul $y12 $y21]]
        set v2 [cdiv [csub [cmul $y21 $y13] [cmul $y11 $y23]] $det]
        set phase [expr {[carg $v2] * 180 / acos(-1) + $offset}]
        if {$previous ne ""} {
            lassign $previous last_frequency last_phase
            while {$phase > $last_phase + 180} {
                set phase [expr {$phase - 360}]
                set offset [expr {$offset - 360}]
            }
            if {$last_phase > -90 && $phase <= -90} {
                set x0 [expr {log($last_frequency)}]
                set x1 [expr {log($frequency)}]
                return [expr {exp($x0 + (-90 - $last_phase) * ($x1 - $x0) / ($phase - $last_phase))}]
            }
        }
        set previous [list $frequency $phase]
    }
    error "the phase of v2 never falls through -90 degrees on the small-signal grid"
}

# DC sweep from wrdata as a flat list of x and i, x taken from the held point
proc read_points {path center} {
    set stream [open $path]
    set text [read $stream]
    close $stream
    set points {}
    foreach line [split $text \n] {
        set numbers [regexp -all -inline {\S+} $line]
        if {[llength $numbers] == 0} continue
        if {[llength $numbers] != 2 || ![string is double -strict [lindex $numbers 0]] \
                || ![string is double -strict [lindex $numbers 1]]} {
            error "$path: '$line' is not a sweep value and a current"
        }
        lappend points [expr {[lindex $numbers 0] - $center}] [lindex $numbers 1]
    }
    return $points
}

# odd part of i(x), least squares of g1*x + g3*x^3 over 0 < |x| <= span: {g1 g3}
proc odd_fit {points span} {
    set pairs {}
    foreach {x i} $points {
        if {$x <= 1e-6 || $x > $span + 1e-6} continue
        foreach {y j} $points {
            if {abs($y + $x) < 1e-6} {
                lappend pairs [expr {$x / $span}] [expr {($i - $j) / 2.0}]
            }
        }
    }
    if {[llength $pairs] / 2 < 3} {
        error "[expr {[llength $pairs] / 2}] symmetric points within $span V, too few for the cubic fit"
    }

    # normal equations in u = x/span
    lassign {0 0 0 0 0} s2 s4 s6 r1 r3
    foreach {u i} $pairs {
        set s2 [expr {$s2 + $u ** 2}]
        set s4 [expr {$s4 + $u ** 4}]
        set s6 [expr {$s6 + $u ** 6}]
        set r1 [expr {$r1 + $u * $i}]
        set r3 [expr {$r3 + $u ** 3 * $i}]
    }
    set det [expr {$s2 * $s6 - $s4 * $s4}]
    set a1 [expr {($r1 * $s6 - $r3 * $s4) / $det}]
    set a3 [expr {($s2 * $r3 - $s4 * $r1) / $det}]
    return [list [expr {$a1 / $span}] [expr {$a3 / $span ** 3}]]
}

# span below and above the nominal code and the largest step between neighbours, in %,
# from a list of f0 by code: {low high step code}
proc sweep_figures {frequencies nominal} {
    set count [llength $frequencies]
    if {$count < 2 || $nominal < 0 || $nominal >= $count} {
        error "a sweep of $count codes has no nominal code $nominal"
    }
    foreach frequency $frequencies {
        if {![string is double -strict $frequency] || $frequency <= 0} {
            error "'$frequency' is no frequency"
        }
    }
    set centre [lindex $frequencies $nominal]
    set low [expr {100.0 * (1 - [lindex $frequencies 0] / $centre)}]
    set high [expr {100.0 * ([lindex $frequencies end] / $centre - 1)}]
    set largest -1
    for {set code 1} {$code < $count} {incr code} {
        set step [expr {100.0 * abs([lindex $frequencies $code] / [lindex $frequencies $code-1] - 1)}]
        if {$step > $largest} {
            set largest $step
            set where $code
        }
    }
    return [list $low $high $largest $where]
}
