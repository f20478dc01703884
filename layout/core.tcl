# core layout: sizes from the block lists, devices from the kit's generators
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/core.tcl

set root [pwd]
set work $root/build/layout
file delete -force $work
file mkdir $work
cd $work
set output $root/build/core.gds

# block lists, read with the procs of xschem/draw.tcl
namespace eval blocks {
    set stream [open $::root/xschem/draw.tcl]
    set command ""
    foreach line [split [read $stream] \n] {
        append command $line \n
        if {[info complete $command]} {
            if {[regexp {^\s*proc\s} $command]} {eval $command}
            set command ""
        }
    }
    close $stream
}

proc read_block {name} {
    set ::devices {}
    set ::pins {}
    set ::block_name ""
    namespace eval blocks [list source $::root/xschem/blocks/$name.tcl]
    return [list $::pins $::devices]
}

# one record a kit device: name model nets attrs, with subcircuit nets as inst/net
proc flatten {block prefix netmap} {
    lassign [read_block $block] pins devices
    set out {}
    foreach entry $devices {
        lassign $entry name symbol nets attrs
        set mapped {}
        dict for {pin net} $nets {
            if {[dict exists $netmap $net]} {
                set net [dict get $netmap $net]
            } elseif {$prefix ne ""} {
                set net $prefix$net
            }
            dict set mapped $pin $net
        }
        if {[string match sky130_fd_pr/* $symbol]} {
            lappend out [list $prefix$name [dict get $attrs model] $mapped $attrs]
        } else {
            lappend out {*}[flatten [file rootname $symbol] $prefix$name/ $mapped]
        }
    }
    return $out
}

set all_devices [flatten core "" {}]
foreach record $all_devices {
    set device([lindex $record 0]) $record
}

# geometry helpers, in um on the 5 nm grid
proc g {value} {
    return [expr {round($value * 200) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    paint $layer
}

# a via of the given cut area, with each metal grown around it
proc via {kind x1 y1 x2 y2} {
    switch $kind {
        mcon {set lower li; set upper m1; set grow {0 0.06}}
        via1 {set lower m1; set upper m2; set grow {0.05 0.05}}
        via2 {set lower m2; set upper m3; set grow {0.05 0.05}}
        via3 {set lower m3; set upper m4; set grow {0.05 0.05}}
        via4 {set lower m4; set upper m5; set grow {0.0 0.12}}
    }
    lassign $grow lower_grow upper_grow
    rect $lower [- $x1 $lower_grow] [- $y1 $lower_grow] [+ $x2 $lower_grow] [+ $y2 $lower_grow]
    rect $upper [- $x1 $upper_grow] [- $y1 $upper_grow] [+ $x2 $upper_grow] [+ $y2 $upper_grow]
    rect $kind $x1 $y1 $x2 $y2
}

proc + {a b} {expr {$a + $b}}
proc - {a b} {expr {$a - $b}}

# rectangles of a saved cell, by layer, in um
# The cell is saved again once finished, with its timestamp cleared, since Magic refuses
# a second save of a cell whose timestamp it has already written.
proc cell_shapes {name} {
    pushbox
    save $name
    popbox
    set stream [open $::work/$name.mag]
    set layer ""
    set shapes {}
    foreach line [split [read $stream] \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            dict lappend shapes $layer [list [expr {$x1 * 0.005}] [expr {$y1 * 0.005}] \
                [expr {$x2 * 0.005}] [expr {$y2 * 0.005}]]
        }
    }
    close $stream
    return $shapes
}

proc bounds {shapes {skip {checkpaint}}} {
    set box {1e9 1e9 -1e9 -1e9}
    dict for {layer list} $shapes {
        if {$layer in $skip} continue
        foreach r $list {
            lassign $r x1 y1 x2 y2
            lassign $box a b c d
            set box [list [expr {min($a, $x1)}] [expr {min($b, $y1)}] [expr {max($c, $x2)}] [expr {max($d, $y2)}]]
        }
    }
    return $box
}

proc center {r} {
    lassign $r x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# Pin bars sit outside the guard ring on the channel side (side -1 below, +1 above),
# in the order drain, source; a device's gate bar is on its far side.
set bar_height 0.6
set bar_gap 0.35

proc bar_span {edge side index heights} {
    set offset 0.4
    foreach height [lrange $heights 0 [expr {$index - 1}]] {
        set offset [expr {$offset + $height + $::bar_gap}]
    }
    set near [+ $edge [expr {$side * $offset}]]
    set far [+ $near [expr {$side * [lindex $heights $index]}]]
    return [list [expr {min($near, $far)}] [expr {max($near, $far)}]]
}

# ring contact on the left segment, taken out on m1 to a small m2 pad
proc ring_pad {shapes tap} {
    set left ""
    foreach r [dict get $shapes $tap] {
        lassign $r x1 y1 x2 y2
        if {$y2 - $y1 > $x2 - $x1 && ($left eq "" || $x1 < [lindex $left 0])} {set left $r}
    }
    lassign $left x1 y1 x2 y2
    set xm [expr {($x1 + $x2) / 2.0}]
    set ym [expr {($y1 + $y2) / 2.0}]
    rect mcon [- $xm 0.085] [- $ym 0.085] [+ $xm 0.085] [+ $ym 0.085]
    rect m1 [- $x1 1.0] [- $ym 0.2] [+ $x2 0.03] [+ $ym 0.2]
    via via1 [- $x1 0.83] [- $ym 0.13] [- $x1 0.57] [+ $ym 0.13]
    rect m2 [- $x1 1.0] [- $ym 0.3] [- $x1 0.4] [+ $ym 0.3]
    return [list [- $x1 1.0] [- $ym 0.3] [- $x1 0.4] [+ $ym 0.3]]
}

# MOSFET cell: generator, finger straps, pin bars. Returns {bbox pins}.
proc mos_cell {model w l nf side width heights} {
    set name [string map {. p} "${model}_w${w}_l${l}_n${nf}_s[expr {$side > 0}]_b${width}_h[join $heights _]"]
    if {[info exists ::cells($name)]} {return $::cells($name)}
    cellname create $name
    pushstack $name
    set far_gate [expr {$side < 0}]
    set parameters [dict merge [sky130::sky130_fd_pr__${model}_defaults] \
        [list w $w l $l nf $nf m 1 guard 1 topc $far_gate botc [expr {!$far_gate}]]]
    sky130::sky130_fd_pr__${model}_draw $parameters
    set shapes [cell_shapes $name]
    set polarity [expr {[string match *pfet* $model] ? "p" : "n"}]
    set columns [lsort -real -index 0 [dict get $shapes ${polarity}diffc]]
    set tap [expr {$polarity eq "p" ? "nsubdiffcont" : "psubdiffcont"}]
    set gates [lsort -real -index 0 [dict get $shapes polycont]]
    lassign [bounds $shapes {checkpaint nwell pwell}] bx1 by1 bx2 by2
    set edge [expr {$side < 0 ? $by1 : $by2}]

    set pins {}
    set pins_b [ring_pad $shapes $tap]
    set left [lindex $pins_b 0]
    set right [expr {max($bx2, $left + $width)}]

    # drain and source bars, columns taken down or up to them
    foreach pin {D S} index {0 1} {
        lassign [bar_span $edge $side $index $heights] y1 y2
        rect m2 $left $y1 $right $y2
        dict set pins $pin [list $left $y1 $right $y2]
    }
    set index 0
    foreach column $columns {
        lassign $column x1 y1 x2 y2
        set pin [expr {$index % 2 ? "S" : "D"}]
        lassign [dict get $pins $pin] - py1 - py2
        set pym [expr {($py1 + $py2) / 2.0}]
        if {$side < 0} {
            rect m1 [- $x1 0.03] $py1 [+ $x2 0.03] [+ $y1 0.06]
        } else {
            rect m1 [- $x1 0.03] [- $y2 0.06] [+ $x2 0.03] $py2
        }
        set xm [expr {($x1 + $x2) / 2.0}]
        via via1 [- $xm 0.13] [- $pym 0.13] [+ $xm 0.13] [+ $pym 0.13]
        incr index
    }

    # gate bar on the far side
    set gx1 [- [lindex $gates 0 0] 0.06]
    set gx2 [+ [lindex $gates end 2] 0.06]
    if {$side < 0} {
        set gy1 [- [lindex $gates 0 1] 0.03]
        set gy2 [+ [lindex $gates 0 3] 0.25]
    } else {
        set gy1 [- [lindex $gates 0 1] 0.25]
        set gy2 [+ [lindex $gates 0 3] 0.03]
    }
    rect m1 $gx1 $gy1 $gx2 $gy2
    set vy [expr {$side < 0 ? $gy2 - 0.18 : $gy1 + 0.18}]
    foreach gate $gates {
        set xm [lindex [center $gate] 0]
        via via1 [- $xm 0.13] [- $vy 0.13] [+ $xm 0.13] [+ $vy 0.13]
    }
    set pin_g [list [expr {[lindex $pins_b 2] + 0.3}] [- $vy 0.3] $right [+ $vy 0.3]]
    rect m2 {*}$pin_g
    dict set pins G $pin_g
    dict set pins B $pins_b
    cellname timestamp $name 0
    save $name
    popstack
    set well {}
    if {[dict exists $shapes nwell]} {set well [bounds [dict create a [dict get $shapes nwell]]]}
    set ::cells($name) [list $name [list $left [expr {min($by1, [lindex [dict get $pins S] 1])}] \
        $right [expr {max($by2, [lindex [dict get $pins S] 3])}]] $pins $well]
    return $::cells($name)
}

# res_high_po cell: the near ends go straight to their bars, a far end goes round the right side
proc res_cell {w l segments side width heights} {
    set name [string map {. p} "res_high_po_w${w}_l${l}_x${segments}_s[expr {$side > 0}]_b${width}_h[join $heights _]"]
    if {[info exists ::cells($name)]} {return $::cells($name)}
    set variant [string map {. p} [format %.2f $w]]
    set variant [string range 0$variant end-3 end]
    cellname create $name
    pushstack $name
    # Magic extracts a 0.35 um snake 4.16 um short, less 0.13 um for each bend (snakes of 2, 4
    # and 8 segments), so the segments are drawn that much longer
    if {$segments > 1 && $w != 0.35} {error "no length correction for a $w um snake"}
    set extra [expr {$segments > 1 ? 4.16 - 0.13 * ($segments - 1) : 0}]
    set parameters [dict merge [sky130::sky130_fd_pr__res_high_po_${variant}_defaults] \
        [list w $w l [g [expr {($l + $extra) / $segments}]] nx $segments snake [expr {$segments > 1}] guard 1]]
    sky130::sky130_fd_pr__res_high_po_${variant}_draw $parameters
    set shapes [cell_shapes $name]
    set ends [lsort -real -index 0 [dict get $shapes xpolycontact]]
    lassign [bounds $shapes {checkpaint}] bx1 by1 bx2 by2
    set edge [expr {$side < 0 ? $by1 : $by2}]
    set pins_b [ring_pad $shapes psubdiffcont]
    set left [lindex $pins_b 0]
    set right [expr {max($bx2, $left + $width)}]
    set pins {}
    foreach pin {P M} index {0 1} {
        lassign [bar_span $edge $side $index $heights] y1 y2
        rect m2 $left $y1 $right $y2
        dict set pins $pin [list $left $y1 $right $y2]
    }
    if {[llength $ends] == 2 && [lindex $ends 0 1] != [lindex $ends 1 1]} {
        set ends [lsort -real -index 1 $ends]
        if {$side > 0} {set ends [lreverse $ends]}
    }
    set near_y [lindex $ends 0 [expr {$side < 0 ? 1 : 3}]]
    foreach end $ends pin {P M} {
        lassign $end x1 y1 x2 y2
        lassign [dict get $pins $pin] - py1 - py2
        set pym [expr {($py1 + $py2) / 2.0}]
        set end_y [expr {$side < 0 ? $y1 : $y2}]
        if {abs($end_y - $near_y) < 0.01} {
            set xm [expr {($x1 + $x2) / 2.0}]
            # narrow ends get no mcon from the generator
            if {$side < 0} {
                rect m1 [- $xm 0.2] $py1 [+ $xm 0.2] [+ $y1 0.6]
                rect mcon [- $xm 0.085] [+ $y1 0.3] [+ $xm 0.085] [+ $y1 0.47]
            } else {
                rect m1 [- $xm 0.2] [- $y2 0.6] [+ $xm 0.2] $py2
                rect mcon [- $xm 0.085] [- $y2 0.47] [+ $xm 0.085] [- $y2 0.3]
            }
        } else {
            set xm [+ $x2 0.3]
            set ym [expr {($y1 + $y2) / 2.0}]
            rect m1 [- $x2 0.3] [- $ym 0.2] [+ $xm 0.125] [+ $ym 0.2]
            if {$side < 0} {
                rect m1 [- $xm 0.125] $py1 [+ $xm 0.125] [+ $ym 0.2]
            } else {
                rect m1 [- $xm 0.125] [- $ym 0.2] [+ $xm 0.125] $py2
            }
        }
        via via1 [- $xm 0.13] [- $pym 0.13] [+ $xm 0.13] [+ $pym 0.13]
    }
    dict set pins B $pins_b
    cellname timestamp $name 0
    save $name
    popstack
    lassign [dict get $pins M] - my1 - my2
    set ::cells($name) [list $name [list $left [expr {min($by1, $my1)}] $right [expr {max($by2, $my2)}]] $pins]
    return $::cells($name)
}

# MIM unit: returns {name capm top_plate bottom_strip bounds}
proc mim_cell {w l} {
    set name [string map {. p} "cap_mim_w${w}_l${l}"]
    if {[info exists ::cells($name)]} {return $::cells($name)}
    cellname create $name
    pushstack $name
    set parameters [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [list w $w l $l]]
    sky130::sky130_fd_pr__cap_mim_m3_1_draw $parameters
    set shapes [cell_shapes $name]
    popstack
    set ::cells($name) [list $name [bounds [dict create a [dict get $shapes mimcap]]] \
        [bounds [dict create a [dict get $shapes mimcapcontact]]] \
        [bounds [dict create a [dict get $shapes via3]]] [bounds $shapes {checkpaint}]]
    return $::cells($name)
}

proc place {cell x y} {
    box values [g $x]um [g $y]um [g $x]um [g $y]um
    getcell $cell child 0 0
}

# pieces of the transistor rows
proc attr {name key} {
    return [dict get [lindex $::device($name) 3] $key]
}

proc nets {name} {
    return [lindex $::device($name) 2]
}

set row_pieces(p) {}
set row_pieces(n) {}
set placed {}

# one device, or its fingers apart where the generator would alternate gate contacts
proc add_device {row name} {
    lappend ::placed $name
    set model [lindex $::device($name) 1]
    if {$model eq "res_high_po"} {
        set length [attr $name L]
        set segments [expr {$length > 20 ? int(ceil($length / 25.0)) * 1 : 1}]
        if {$segments > 1 && $segments % 2} {incr segments}
        lappend ::row_pieces($row) [list $name res [list [attr $name W] $length $segments] [nets $name] $::group]
        return
    }
    set w [attr $name W]
    set l [attr $name L]
    set nf [attr $name nf]
    if {$l < 0.26 && $nf > 1} {
        for {set i 0} {$i < $nf} {incr i} {
            lappend ::row_pieces($row) [list $name.$i mos [list $model [g [expr {double($w) / $nf}]] $l 1] [nets $name] $::group]
        }
    } else {
        lappend ::row_pieces($row) [list $name mos [list $model [g [expr {double($w) / $nf}]] $l $nf] [nets $name] $::group]
    }
}

# common-centroid quad: A B B A, one dummy at each end
proc add_quad {row a b} {
    lappend ::placed $a $b
    set model [lindex $::device($a) 1]
    set l [attr $a L]
    set nf [attr $a nf]
    set finger [g [expr {double([attr $a W]) / $nf}]]
    set first [expr {($nf + 1) / 2}]
    set second [expr {$nf - $first}]
    set dummy [list $model $finger $l 1]
    set tie [expr {$row eq "p" ? "vdd" : "vss"}]
    set tied [dict create D $tie G $tie S $tie B $tie]
    lappend ::row_pieces($row) [list $a.dummy_left mos $dummy $tied $::group]
    foreach {name count} [list $a $first $b $first $b $second $a $second] {
        if {$count == 0} continue
        lappend ::row_pieces($row) [list $name.$count.[llength $::row_pieces($row)] mos [list $model $finger $l $count] [nets $name] $::group]
    }
    lappend ::row_pieces($row) [list $a.dummy_right mos $dummy $tied $::group]
}

# floorplan order, left to right; what is left over goes at the end of its group.
# The v1 and v2 drivers sit where the groups meet, over the capacitor array.
set stage_n {Mbias Mpbn Mpbnc Mncas Mnd Mndc {M3 M4} {M1 M2} Mcx Mcy Mdown Mdownc}
set stage_p {Mbp Mbpc Mbn Mbnc Mpd Mpdc Mgs Mcmp Mcmn Mloadx Mfoldx Mloady Mfoldy}
set pair_n {Mon Moff Mpad Mref Rref Rtail Mtail Mb Ma}
set pair_p {Mpboff Mref_load Msource}
set drive_n {Msink Rsink}
set drive_p {Msourcec}
set core_n {Minv1_n Minv2_n Minv3_n Minv4_n Minv5_n Mvin_n Mvcm_n}
set core_p {Rdelay Minv1_p Minv2_p Minv3_p Minv4_p Minv5_p Mvin_p Mvcm_p}
set groups {{core left} {pair right} {xa right} {drive left} {xb left}}

proc add_list {row prefix names} {
    foreach entry $names {
        if {"$prefix$entry" in $::placed} continue
        if {[llength $entry] == 2} {
            add_quad $row $prefix[lindex $entry 0] $prefix[lindex $entry 1]
        } elseif {[info exists ::device($prefix$entry)]} {
            add_device $row $prefix$entry
        }
    }
}

# devices of a group that the order above does not name, at the end of the group
proc add_rest {prefix} {
    foreach record $::all_devices {
        lassign $record name model
        if {$name in $::placed || [string match cap_mim* $model]} continue
        if {$prefix eq "" ? [string match */* $name] : ![string match $prefix* $name]} continue
        set row [expr {[string match pfet* $model] ? "p" : "n"}]
        if {$model eq "res_high_po" && [attr $name L] > 20} {set row p}
        add_device $row $name
    }
}

# the test pair's drivers of v2 stand between the stages, as a group of their own
# both stages' tails stand either side of the diode that they mirror
set group core
add_list p "" $core_p
add_list n "" $core_n
add_list n xa/ {Mtailx Mtail}
add_list n "" {Mdiode Mrep}
add_list n xb/ {Mtail Mtailx}
add_rest ""
set group drive
add_list p xt/ $drive_p
add_list n xt/ $drive_n
set group pair
add_list p xt/ $pair_p
add_list n xt/ $pair_n
add_rest xt/
set group xa
add_list p xa/ $stage_p
add_list n xa/ $stage_n
add_rest xa/
set group xb
add_list p xb/ [lreverse $stage_p]
add_list n xb/ [lreverse $stage_n]
add_rest xb/
unset group
set mims {}
foreach record $all_devices {
    lassign $record name model
    if {[string match cap_mim* $model]} {
        lappend mims $name
    } elseif {$name ni $placed} {
        error "$name is in no row"
    }
}

# routing layers: pins on m2 bars, stubs on m3 across to one m4 track a net
set wide_nets {v1 v2}
set strap_nets {v1 v2}
set power_nets {vss vdd}
proc stub_width {net {pin D}} {
    if {$net in $::wide_nets && $pin in {D S P M}} {return 3.0}
    if {$net in $::power_nets} {return 0.8}
    return 0.44
}
proc track_width {net} {
    if {$net in $::wide_nets} {return 3.6}
    if {$net in $::power_nets} {return 3.0}
    if {$net in $::strap_nets} {return 1.8}
    return 0.5
}
set track_space 0.4
set wide_space 2.0
set stub_space 0.3
set piece_gap 0.6

# a p device with its body off vdd keeps the generator's own well, clear of the row's well
set well_gap 1.5
proc own_well {piece row} {
    expr {$row eq "p" && [lindex $piece 1] eq "mos" && [dict get [lindex $piece 3] B] ne "vdd"}
}

# capacitors: C1 and C2 in the array, the rest in a row beside it
set array_units {}
set other_caps {}
foreach name $mims {
    if {[regexp {^C[12]_\d+$} $name]} {
        lappend array_units $name
    } else {
        lappend other_caps $name
        foreach net [dict values [nets $name]] {
            if {$net ne "vss" && $net ni $strap_nets} {lappend strap_nets $net}
        }
    }
}

proc build_piece {piece side width} {
    lassign $piece name kind size nets
    set heights {}
    foreach pin [expr {$kind eq "res" ? {P M} : {D S}}] {
        lappend heights [expr {[dict get $nets $pin] in $::wide_nets ? 1.5 : $::bar_height}]
    }
    if {$kind eq "res"} {
        return [res_cell {*}$size $side $width $heights]
    }
    return [mos_cell {*}$size $side $width $heights]
}

proc default_width {piece} {
    set total 0.6
    dict for {pin net} [lindex $piece 3] {
        if {$pin ne "B"} {set total [expr {$total + [stub_width $net $pin] + $::stub_space + 0.12}]}
    }
    return [g $total]
}

foreach row {p n} {
    foreach piece $row_pieces($row) {
        set width([lindex $piece 0]) [default_width $piece]
        set lead([lindex $piece 0]) 0
    }
}

# place the rows, give each net a track, then find a column for every stub
proc plan {} {
    global row_pieces width geometry lead
    set side(p) -1
    set side(n) 1
    foreach row {p n} {
        foreach piece $row_pieces($row) {
            set name [lindex $piece 0]
            lassign [build_piece $piece $side($row) $width($name)] cell bbox pins well
            set size($name) [expr {[lindex $bbox 2] - [lindex $bbox 0] + $::piece_gap + $lead($name)}]
            if {[own_well $piece $row]} {set size($name) [expr {$size($name) + 2 * $::well_gap}]}
            set key [lindex $piece 4],$row
            set extent($key) [expr {([info exists extent($key)] ? $extent($key) : 0) + $size($name)}]
            set built($name) [list $cell $bbox $pins $well]
        }
    }
    set start 0
    foreach entry $::groups {
        lassign $entry group align
        set span 0
        foreach row {p n} {
            if {![info exists extent($group,$row)]} {set extent($group,$row) 0}
            set span [expr {max($span, $extent($group,$row))}]
        }
        foreach row {p n} {
            set x [expr {$start + ($align eq "right" ? $span - $extent($group,$row) : 0)}]
            foreach piece $row_pieces($row) {
                if {[lindex $piece 4] ne $group} continue
                set name [lindex $piece 0]
                lassign $built($name) cell bbox pins well
                set shift [expr {([own_well $piece $row] ? $::well_gap : 0) + $lead($name)}]
                set geometry($name) [list $cell [expr {$x + $shift - [lindex $bbox 0]}] $bbox $pins $row 0 $well]
                set x [+ $x $size($name)]
            }
        }
        set start [expr {$start + $span + 2.0}]
    }

    # nets, ordered from the n row side up to the p row side
    set share {}
    foreach row {p n} {
        foreach piece $row_pieces($row) {
            dict for {pin net} [lindex $piece 3] {
                dict lappend share $net [expr {$row eq "p"}]
            }
        }
    }
    foreach net $::strap_nets {dict lappend share $net 0}
    set order {}
    dict for {net list} $share {
        set mean [expr {[tcl::mathop::+ {*}$list] / double([llength $list])}]
        if {$net eq "vss"} {set mean -1}
        if {$net eq "vdd"} {set mean 2}
        lappend order [list $net $mean]
    }
    set order [lsort -real -index 1 $order]
    # V1 and V2 keep their neighbours at a distance, against sidewall coupling
    set y 1.0
    set ::tracks {}
    foreach entry $order {
        set net [lindex $entry 0]
        set tw [track_width $net]
        set space [expr {$net in $::wide_nets ? $::wide_space : $::track_space}]
        if {$net in $::wide_nets && $y > 1.0} {set y [expr {$y - $::track_space + $space}]}
        dict set ::tracks $net [list $y [+ $y $tw]]
        set y [expr {$y + $tw + $space}]
    }
    set ::channel_top [+ $y 0.5]

    # rows: n cells hang below the channel by their top, p cells stand on it
    set ::row_n_bottom 0
    foreach row {p n} {
        foreach piece $row_pieces($row) {
            set name [lindex $piece 0]
            lassign $geometry($name) cell xo bbox pins - - well
            lassign $bbox x1 y1 x2 y2
            set yo [expr {$row eq "n" ? -$y2 : $::channel_top - $y1}]
            set geometry($name) [list $cell $xo $bbox $pins $row $yo $well]
            if {$row eq "n"} {set ::row_n_bottom [expr {min($::row_n_bottom, $y1 - $y2)}]}
        }
    }

    # stubs
    set requests {}
    foreach row {p n} {
        foreach piece $row_pieces($row) {
            set name [lindex $piece 0]
            lassign $geometry($name) cell xo bbox pins - yo
            dict for {pin net} [lindex $piece 3] {
                lassign [dict get $pins $pin] x1 y1 x2 y2
                set ws [stub_width $net $pin]
                if {$pin eq "B"} {set ws 0.44}
                set yp [expr {$yo + ($y1 + $y2) / 2.0}]
                lassign [dict get $::tracks $net] t1 t2
                set yt [expr {($t1 + $t2) / 2.0}]
                # a long bar on v1 or v2 gets a stub for every 20 um of it
                set count 1
                if {$ws > 2.0} {set count [expr {max(1, int(ceil(($x2 - $x1) / 20.0)))}]}
                set step [expr {($x2 - $x1) / double($count)}]
                for {set i 0} {$i < $count} {incr i} {
                    set s1 [expr {$xo + $x1 + $i * $step}]
                    set s2 [+ $s1 $step]
                    set lo [expr {$s1 + $ws / 2.0 + 0.06}]
                    set hi [expr {$s2 - $ws / 2.0 - 0.06}]
                    lappend requests [list [expr {$hi - $lo}] $name $pin $net $ws $lo $hi $yp $yt [- $y2 $y1] $s1 $s2]
                }
            }
        }
    }
    set ::stubs {}
    set failed {}
    foreach request [lsort -real -index 0 $requests] {
        lassign $request range name pin net ws lo hi yp yt ph s1 s2
        set ya [expr {min($yp, $yt) - 1.1}]
        set yb [expr {max($yp, $yt) + 1.1}]
        set near {}
        foreach stub $::stubs {
            lassign $stub - - net2 ws2 x2 ya2 yb2
            if {$yb2 < $ya || $ya2 > $yb} continue
            set reach [expr {($ws + $ws2) / 2.0 + $::stub_space}]
            if {$x2 + $reach <= $lo || $x2 - $reach >= $hi} continue
            lappend near [list $x2 $reach [expr {$net2 eq $net}]]
        }
        set middle [expr {($lo + $hi) / 2.0}]
        set found ""
        for {set step 0} {$step <= ($hi - $lo) / 0.1 + 1} {incr step} {
            set offset [expr {($step % 2 ? 1 : -1) * (($step + 1) / 2) * 0.1}]
            set x [g [+ $middle $offset]]
            if {$x < $lo - 0.001 || $x > $hi + 0.001} continue
            set clear 1
            foreach entry $near {
                lassign $entry x2 reach same
                if {abs($x - $x2) < $reach && !($same && abs($x - $x2) < 0.001)} {set clear 0; break}
            }
            if {$clear} {set found $x; break}
        }
        if {$found eq ""} {
            lappend failed [list $name $pin]
        } else {
            lappend ::stubs [list $name $pin $net $ws $found $ya $yb $yp $yt $ph $s1 $s2]
        }
    }
    return [lsort -unique $failed]
}

for {set pass 0} {$pass < 30} {incr pass} {
    set failed [plan]
    if {$failed eq ""} break
    puts "pass $pass: no column for [join $failed {, }]"
    # a ring pad has one column, so its device moves; other pins get wider bars
    foreach entry $failed {
        lassign $entry name pin
        if {$pin eq "B"} {
            set lead($name) [+ $lead($name) 1.0]
        } else {
            set width($name) [+ $width($name) 1.0]
        }
    }
}
if {$failed ne ""} {
    error "no stub column for [join $failed {, }]"
}

load core
box values 0 0 0 0

# rows
foreach row {p n} {
    set run {}
    set ordered [lsort -command {apply {{a b} {
        set xa [lindex $::geometry([lindex $a 0]) 1]
        set xb [lindex $::geometry([lindex $b 0]) 1]
        expr {$xa < $xb ? -1 : $xa > $xb}
    }}} $row_pieces($row)]
    foreach piece [concat $ordered [list {end}]] {
        set name [lindex $piece 0]
        if {$name ne "end"} {
            lassign $geometry($name) cell xo bbox pins - yo well
            place $cell $xo $yo
        }
        if {$name ne "end" && $well ne "" && ![own_well $piece $row]} {
            lassign $well x1 y1 x2 y2
            lappend run [list [+ $xo $x1] [+ $yo $y1] [+ $xo $x2] [+ $yo $y2]]
        } elseif {$run ne ""} {
            # one well for each run of p devices at vdd
            lassign [bounds [dict create a $run]] x1 y1 x2 y2
            rect nwell $x1 $y1 $x2 $y2
            set run {}
        }
    }
}

# stubs and tracks
set reach {}
foreach stub $stubs {
    lassign $stub name pin net ws x ya yb yp yt ph
    lassign [dict get $tracks $net] t1 t2
    set half [expr {$ws / 2.0}]
    set cut [expr {$half - 0.06}]
    set pin_cut [expr {$ph / 2.0 - 0.14}]
    via via2 [- $x $cut] [- $yp $pin_cut] [+ $x $cut] [+ $yp $pin_cut]
    set tall [expr {min(($t2 - $t1) / 2.0 - 0.06, 1.0)}]
    via via3 [- $x $cut] [- $yt $tall] [+ $x $cut] [+ $yt $tall]
    if {$yp < $yt} {
        rect m3 [- $x $half] [- $yp [+ $pin_cut 0.09]] [+ $x $half] [+ $yt [+ $tall 0.06]]
    } else {
        rect m3 [- $x $half] [- $yt [+ $tall 0.06]] [+ $x $half] [+ $yp [+ $pin_cut 0.09]]
    }
    dict lappend reach $net [- $x $half] [+ $x $half]
}

# capacitor field under the n row: a vss band and sheet on m3, C1 and C2 in one array
set pitch 17.5
set field_top [- $row_n_bottom 3.0]
set band [list [- $field_top 3.0] $field_top]
# A is a C1 unit and B a C2 unit; both centroids sit at the array's centre
set pattern {
    {A B A A A B A A A A B A}
    {A A B A A A B A A B A A}
}
set c1_units [lsort -dictionary [lsearch -all -inline $array_units C1_*]]
set c2_units [lsort -dictionary [lsearch -all -inline $array_units C2_*]]
set drains {}
foreach stub $stubs {
    lassign $stub name pin net ws x
    if {$net in {v1 v2} && $pin eq "D"} {lappend drains $x}
}
set array_left [expr {[tcl::mathop::+ {*}$drains] / [llength $drains] - ([llength [lindex $pattern 0]] + 2) * $pitch / 2.0}]
set array_top [- [lindex $band 0] 1.0]

# unit at the centre of its capm
proc place_unit {w l cx cy} {
    lassign [mim_cell $w $l] cell capm top strip
    lassign [center $capm] mx my
    place $cell [- $cx $mx] [- $cy $my]
    return [list [- $cx $mx] [- $cy $my]]
}

set count_a 0
set count_b 0
foreach line $pattern {
    foreach cell $line {if {$cell eq "A"} {incr count_a} else {incr count_b}}
}
if {$count_a != [llength $c1_units] || $count_b != [llength $c2_units]} {
    error "array pattern holds $count_a and $count_b units, the core has [llength $c1_units] C1 and [llength $c2_units] C2"
}
set rows [expr {[llength $pattern] + 2}]
set columns [expr {[llength [lindex $pattern 0]] + 2}]
set dummy_size [list [attr [lindex $c1_units 0] W] [attr [lindex $c1_units 0] L]]
set straps {}
set unit_via {}
set index_a 0
set index_b 0
for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        set cx [expr {$array_left + ($column + 0.5) * $pitch}]
        set cy [expr {$array_top - ($row + 0.5) * $pitch}]
        set inner [expr {$row > 0 && $row < $rows - 1 && $column > 0 && $column < $columns - 1}]
        if {!$inner} {
            # dummy: top plate bridged to its own bottom-plate contact
            lassign [place_unit {*}$dummy_size $cx $cy] ox oy
            lassign [mim_cell {*}$dummy_size] - - top strip
            rect m4 [+ $ox [- [lindex $top 2] 0.2]] [- $cy 1.0] [+ $ox [+ [lindex $strip 2] 0.08]] [+ $cy 1.0]
            continue
        }
        set kind [lindex $pattern [expr {$row - 1}] [expr {$column - 1}]]
        if {$kind eq "A"} {
            set name [lindex $c1_units $index_a]
            incr index_a
            set sx [- $cx 4.0]
        } else {
            set name [lindex $c2_units $index_b]
            incr index_b
            set sx [+ $cx 3.5]
        }
        place_unit [attr $name W] [attr $name L] $cx $cy
        set net [dict get [nets $name] c0]
        via via4 [- $sx 1.68] [- $cy 1.68] [+ $sx 1.68] [+ $cy 1.68]
        dict set straps $sx [list $net 3.6 [- $cy 1.8]]
    }
}
set array_right [expr {$array_left + $columns * $pitch}]
set array_bottom [expr {$array_top - $rows * $pitch}]

# other capacitors in a row to the right; those with a bottom plate off vss stand apart
set x [+ $array_right 2.0]
set sheet_right $x
set cy [expr {$array_top - 1.5 * $pitch}]
foreach name [lsort -command {apply {{a b} {
    expr {([dict get [nets $a] c1] ne "vss") - ([dict get [nets $b] c1] ne "vss")}
}}} $other_caps] {
    set w [attr $name W]
    set l [attr $name L]
    set island [expr {[dict get [nets $name] c1] ne "vss"}]
    lassign [mim_cell $w $l] cell capm top strip bounds
    set half [expr {([lindex $bounds 2] - [lindex $bounds 0]) / 2.0}]
    if {$island} {set x [+ $x 3.0]}
    set cx [+ $x $half]
    lassign [place_unit $w $l $cx $cy] ox oy
    set ux [lindex [center $capm] 0]
    set sx [+ $ox $ux]
    via via4 [- $sx 0.68] [- $cy 0.68] [+ $sx 0.68] [+ $cy 0.68]
    dict set straps $sx [list [dict get [nets $name] c0] 1.6 [- $cy 0.8]]
    if {$island} {
        set stx [+ $ox [lindex $strip 2]]
        rect m4 [+ $ox [lindex $strip 0]] [- $cy 0.9] [+ $stx 1.9] [+ $cy 0.9]
        via via4 [+ $stx 0.42] [- $cy 0.68] [+ $stx 1.78] [+ $cy 0.68]
        dict set straps [+ $stx 1.1] [list [dict get [nets $name] c1] 1.6 [- $cy 0.8]]
    } else {
        set sheet_right [+ $ox [lindex $bounds 2]]
    }
    set x [expr {$ox + [lindex $bounds 2] + 2.0}]
}

# vss sheet under the array and the vss-plated capacitors, tied up to the vss track on m4
rect m3 [- $array_left 0.5] [expr {$array_bottom - 0.5}] $sheet_right [lindex $band 1]
lassign [dict get $tracks vss] v1y v2y
for {set sx [+ $array_left 4.0]} {$sx < $sheet_right - 4.0} {set sx [+ $sx 20.0]} {
    via via3 [- $sx 1.0] [+ [lindex $band 0] 0.4] [+ $sx 1.0] [- [lindex $band 1] 0.4]
    rect m4 [- $sx 1.05] [+ [lindex $band 0] 0.35] [+ $sx 1.05] [+ $v1y 0.5]
    dict lappend reach vss [- $sx 1.05] [+ $sx 1.05]
}

# m5 straps up to the tracks
dict for {sx entry} $straps {
    lassign $entry net sw y0
    lassign [dict get $tracks $net] t1 t2
    set half [expr {$sw / 2.0}]
    rect m5 [- $sx $half] $y0 [+ $sx $half] [+ $t2 0.0]
    via via4 [- $sx [- $half 0.12]] [+ $t1 0.12] [+ $sx [- $half 0.12]] [- $t2 0.12]
    dict lappend reach $net [- $sx $half] [+ $sx $half]
}

# tracks, and the port labels on them
set ports {vin vcm ibias test_en v2 vdd vss}
dict for {net extent} $reach {
    lassign [dict get $tracks $net] t1 t2
    set x1 [tcl::mathfunc::min {*}$extent]
    set x2 [tcl::mathfunc::max {*}$extent]
    rect m4 $x1 $t1 $x2 $t2
    dict set track_span $net [list $x1 $x2]
}
# v1 is labelled too, for probes, but is no port
lassign [dict get $tracks v1] t1 t2
lassign [dict get $track_span v1] x1
box values [g $x1]um [g $t1]um [g [+ $x1 0.5]]um [g $t2]um
label v1 c metal4

set index 0
foreach net $ports {
    lassign [dict get $tracks $net] t1 t2
    lassign [dict get $track_span $net] x1
    box values [g $x1]um [g $t1]um [g [+ $x1 0.5]]um [g $t2]um
    label $net c metal4
    port make [incr index]
}

# series resistance of V1 and V2, from the kit's sheet and via resistances
proc tech_resistance {} {
    set stream [open $::env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.tech]
    set values {}
    set inside 0
    foreach line [split [read $stream] \n] {
        if {[regexp {^extract} $line]} {set inside 1}
        if {!$inside} continue
        if {[regexp {^\s*resist\s+\(allm(\d)\)/metal\d\s+(\d+)} $line -> layer value]} {
            if {![dict exists $values m$layer]} {dict set values m$layer [expr {$value / 1000.0}]}
        }
        if {[regexp {^\s*contact\s+(m2c|m3c|via3|via4)\s+(\d+)} $line -> layer value]} {
            set key [dict get {m2c via1 m3c via2 via3 via3 via4 via4} $layer]
            if {![dict exists $values $key]} {dict set values $key [expr {$value / 1000.0}]}
        }
    }
    close $stream
    return $values
}

# cuts in a via area, as the kit's GDS output squares them (border, size, space in um)
proc cuts {kind width height} {
    lassign [dict get {via2 {0.04 0.2 0.2} via3 {0.06 0.2 0.2} via4 {0.19 0.8 0.8}} $kind] border size space
    set nx [expr {int(floor(($width - 2 * $border + $space) / ($size + $space) + 1e-6))}]
    set ny [expr {int(floor(($height - 2 * $border + $space) / ($size + $space) + 1e-6))}]
    return [expr {max($nx, 1) * max($ny, 1)}]
}

set sheet [tech_resistance]
puts "sheet and via resistance (Ohm): $sheet"
foreach net {v1 v2} {
    lassign [dict get $tracks $net] t1 t2
    set tw [- $t2 $t1]
    set strap_list {}
    set strap_low {}
    dict for {sx entry} $straps {
        lassign $entry strap_net sw y0
        if {$strap_net eq $net} {lappend strap_list $sx; lappend strap_low [list $sx $sw $y0]}
    }
    set worst 0
    set worst_text ""
    foreach stub $stubs {
        lassign $stub name pin stub_net ws x ya yb yp yt ph s1 s2
        if {$stub_net ne $net || $pin ne "D"} continue
        set bar [expr {[dict get $sheet m2] * max($x - $s1, $s2 - $x) / $ph}]
        set via2 [expr {[dict get $sheet via2] / [cuts via2 [- $ws 0.12] [- $ph 0.28]]}]
        set tall [expr {min($tw / 2.0 - 0.06, 1.0)}]
        set via3 [expr {[dict get $sheet via3] / [cuts via3 [- $ws 0.12] [expr {2 * $tall}]]}]
        set stub_r [expr {[dict get $sheet m3] * abs($yt - $yp) / $ws}]
        # nearest strap along the track
        set best ""
        foreach entry $strap_low {
            lassign $entry sx sw y0
            set along [expr {[dict get $sheet m4] * abs($sx - $x) / $tw}]
            set down [expr {[dict get $sheet m5] * ($t2 - $y0) / $sw}]
            set via4 [expr {2 * [dict get $sheet via4] / [cuts via4 [- $sw 0.24] [- $tw 0.24]]}]
            set total [expr {$along + $down + $via4}]
            if {$best eq "" || $total < [lindex $best 0]} {set best [list $total $along $down $via4]}
        }
        lassign $best strap_total along down via4
        set total [expr {$bar + $via2 + $stub_r + $via3 + $strap_total}]
        if {$total > $worst} {
            set worst $total
            set worst_text [format "%s: drain bar %.2f, via2 %.2f, stub %.2f, via3 %.2f, track %.2f, strap %.2f, via4 %.2f" \
                $name $bar $via2 $stub_r $via3 $along $down $via4]
        }
    }
    puts [format "route resistance %s = %.2f Ohm (%s)" $net $worst $worst_text]
}

# output
select top cell
gds write $output
puts "wrote $output"
quit -noprompt
