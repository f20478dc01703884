#!/usr/bin/env tclsh
# Types out an xschem schematic and symbol from a block list in xschem/blocks.
# Usage: tclsh xschem/draw.tcl xschem/blocks/NAME.tcl xschem
# Devices sit on a grid and connect through net labels on their pins.

set kit_symbols $env(PDK_ROOT)/sky130A/libs.tech/xschem
set xschem_devices /usr/local/share/xschem/xschem_library/devices
set here [file dirname [file normalize [info script]]]

set block_name ""
set block_text ""
set pins {}
set devices {}

proc block {name text} {
    set ::block_name $name
    set ::block_text $text
}

proc pin {name dir} {
    lappend ::pins [list $name $dir]
}

proc dev {name symbol nets attrs {comment ""}} {
    lappend ::devices [list $name $symbol $nets $attrs $comment]
}

# kit devices
proc nfet {name model nets attrs {comment ""}} {
    dev $name sky130_fd_pr/$model.sym $nets [concat $attrs [list model $model spiceprefix X]] $comment
}
proc pfet {name model nets attrs {comment ""}} {
    dev $name sky130_fd_pr/$model.sym $nets [concat $attrs [list model $model spiceprefix X]] $comment
}
proc mim {name nets attrs {comment ""}} {
    dev $name sky130_fd_pr/cap_mim_m3_1.sym $nets [concat $attrs [list model cap_mim_m3_1 spiceprefix X]] $comment
}
proc rhp {name nets attrs {comment ""}} {
    dev $name sky130_fd_pr/res_high_po.sym $nets [concat $attrs [list model res_high_po spiceprefix X]] $comment
}
# a CMOS inverter of standard-VT devices at L 0.15, as M<name>_p and M<name>_n
proc inverter {name in out wp wn comment {vdd vdd} {vss vss}} {
    pfet M${name}_p pfet_01v8 [list D $out G $in S $vdd B $vdd] [list W $wp L 0.15 nf 1] $comment
    nfet M${name}_n nfet_01v8 [list D $out G $in S $vss B $vss] [list W $wn L 0.15 nf 1] $comment
}
proc sub {name block nets {comment ""}} {
    dev $name $block.sym $nets {} $comment
}

# pin offsets of a symbol, from its B 5 boxes
proc symbol_pins {symbol} {
    foreach folder [list $::here $::kit_symbols $::xschem_devices] {
        if {[file exists $folder/$symbol]} {
            set stream [open $folder/$symbol]
            set text [read $stream]
            close $stream
            set found {}
            foreach line [split $text \n] {
                if {[regexp {^B 5 (\S+) (\S+) (\S+) (\S+) \{.*name=(\S+)} $line -> x1 y1 x2 y2 pin]} {
                    dict set found $pin [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
                }
            }
            return $found
        }
    }
    error "no symbol $symbol"
}

proc attribute_text {pairs} {
    set words {}
    foreach {key value} $pairs {
        if {[regexp {[\s"]} $value]} {
            lappend words "$key=\"$value\""
        } else {
            lappend words "$key=$value"
        }
    }
    return [join $words "\n"]
}

proc fmt {value} {
    return [format %g $value]
}

if {$argc != 2} {
    puts stderr "usage: tclsh draw.tcl BLOCKFILE OUTDIR"
    exit 2
}
lassign $argv source outdir
source $source
if {$block_name eq ""} {
    error "$source names no block"
}

# schematic
set lines [list "v {xschem version=3.4.5 file_version=1.2}" "G {}" "K {}" "V {}" "S {}" "E {}"]
lappend lines "T {$block_name: $block_text} -400 -140 0 0 0.5 0.5 {}"
lappend lines "T {Typed out by xschem/draw.tcl from xschem/blocks/$block_name.tcl. Edit that file, not this one.} -400 -100 0 0 0.25 0.25 {}"

set row 0
foreach entry $pins {
    lassign $entry name dir
    set symbol [dict get {in ipin.sym out opin.sym inout iopin.sym} $dir]
    lappend lines "C {$symbol} -400 [expr {$row * 40}] 0 0 {name=p[incr row] lab=$name}"
}

set columns 5
set index 0
foreach entry $devices {
    lassign $entry name symbol nets attrs comment
    set x [expr {($index % $columns) * 480}]
    set y [expr {($index / $columns) * 260}]
    incr index
    set offsets [symbol_pins $symbol]
    if {[lsort [dict keys $offsets]] ne [lsort [dict keys $nets]]} {
        error "$block_name/$name: $symbol has pins [dict keys $offsets], given [dict keys $nets]"
    }
    lappend lines "C {$symbol} $x $y 0 0 {[attribute_text [concat [list name $name] $attrs]]}"
    set label 0
    dict for {pin net} $nets {
        lassign [dict get $offsets $pin] px py
        set flip [expr {$px < 0}]
        lappend lines "C {lab_pin.sym} [fmt [expr {$x + $px}]] [fmt [expr {$y + $py}]] 0 $flip {name=l[incr label]_$name lab=$net}"
    }
    if {$comment ne ""} {
        lappend lines "T {$comment} [expr {$x - 60}] [expr {$y + 60}] 0 0 0.2 0.2 {}"
    }
}

set stream [open $outdir/$block_name.sch w]
puts $stream [join $lines \n]
close $stream

# symbol: inputs on the left, the rest on the right
set left {}
set right {}
foreach entry $pins {
    lassign $entry name dir
    if {$dir eq "in"} {lappend left $entry} else {lappend right $entry}
}
set height [expr {max([llength $left], [llength $right]) * 20 + 20}]
set lines [list "v {xschem version=3.4.5 file_version=1.2}" "G {}"]
lappend lines "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}"
lappend lines "V {}" "S {}" "E {}"
lappend lines "L 4 -60 -10 60 -10 {}" "L 4 -60 [expr {$height - 10}] 60 [expr {$height - 10}] {}"
lappend lines "L 4 -60 -10 -60 [expr {$height - 10}] {}" "L 4 60 -10 60 [expr {$height - 10}] {}"
lappend lines "T {@symname} 0 [expr {$height - 5}] 0 0 0.25 0.25 {hcenter=true}"
lappend lines "T {@name} 0 -30 0 0 0.25 0.25 {hcenter=true}"
foreach entry $pins {
    lassign $entry name dir
    if {$dir eq "in"} {
        set side -1
        set y [expr {[lsearch -exact $left $entry] * 20 + 10}]
    } else {
        set side 1
        set y [expr {[lsearch -exact $right $entry] * 20 + 10}]
    }
    set x [expr {$side * 80}]
    lappend lines "B 5 [expr {$x - 2.5}] [expr {$y - 2.5}] [expr {$x + 2.5}] [expr {$y + 2.5}] {name=$name dir=$dir}"
    lappend lines "L 4 [expr {$side * 60}] $y $x $y {}"
    if {$side < 0} {
        lappend lines "T {$name} -55 [expr {$y - 6}] 0 0 0.18 0.18 {}"
    } else {
        lappend lines "T {$name} 55 [expr {$y - 6}] 0 1 0.18 0.18 {}"
    }
}
set stream [open $outdir/$block_name.sym w]
puts $stream [join $lines \n]
close $stream
