#!/usr/bin/env tclsh
# Verilog-A model of the filter, parameters from the transistors at this corner, and its 64-code sweep

source [file join [pwd] benches tester.tcl]
source [file join $root benches model_fit.tcl]

set nominal 36
set compared {0 36 63}

# The whole circuit's small-signal run costs one operating point a code, so it runs
# at these codes only. Every code takes its DAC current from a run of the bias and
# DAC alone, and its stage parameters from the anchors' law against that current.
# The anchors are closest at the low codes, where gm bends most with the current
# and the largest steps are.
set anchors {0 2 4 8 16 24 36 48 63}
set temperature $env(SIGNOFF_TEMP)
set supply $env(SIGNOFF_VDD)
set codes {}
for {set code 0} {$code < 64} {incr code} {
    lappend codes $code
}

# second temperature for the gm slope, the tester's where the corner is elsewhere
set other_temperature [expr {$temperature == 27 ? 85 : 27}]

# small-signal grid; every code's f0 must fall inside it
set grid "dec 20 5meg 60meg"

# compression sweeps, few points since each one costs a full operating point
set sweep 0.09
set sweep_step 0.03

# Mismatch samples judge the DAC steps only, so they skip the runs for test mode,
# temperature and compression and the transistors' f0, to keep the run short.
set full [expr {![mismatch_sample]}]

proc code_pins {code} {
    global supply
    set lines {}
    for {set bit 0} {$bit < 6} {incr bit} {
        lappend lines "alter vc$bit dc = [expr {($code >> $bit) & 1 ? $supply : 0}]"
    }
    return [join $lines \n]
}

# transistors: three-port Y at the anchor codes, test mode, a second temperature,
# compression sweeps and the closed-loop response at the compared codes.
# Values go to a file of their own, apart from the rest of ngspice's output, where meas
# prints some of the same names again.
set capacitors [node_capacitors $env(SIGNOFF_NETLIST)]
set values_file [file join $dir values.txt]
file delete $values_file
set control "[code_pins $nominal]
op
let ibias_v = v(xdut.ibias)
print ibias_v >> $values_file
"
foreach code $anchors {
    append control "[code_pins $code]
sp $grid
wrdata [file join $dir y$code.dat] y_1_1 y_1_2 y_1_3 y_2_1 y_2_2 y_2_3
"
}
append control "let iref_ua = abs(@m.xdut.xbias.xmref.msky130_fd_pr__pfet_01v8_lvt\[id\]) * 1e6
print iref_ua >> $values_file
"
foreach group {v1 v2 cc} {
    append control "let mim_$group = 0\n"
    foreach device [dict get $capacitors mim_$group] {
        append control "let mim_$group = mim_$group + $device\n"
    }
    append control "print mim_$group >> $values_file\n"
}
if {$full} {
    append control "[code_pins $nominal]
alter vten dc = $supply
sp $grid
wrdata [file join $dir ytest.dat] y_2_2
alter vten dc = 0
option temp = $other_temperature
sp $grid
wrdata [file join $dir ytemp.dat] y_1_2 y_2_1
option temp = $temperature

op
let v1op = v(xdut.xcore.v1)
let v2op = v(xdut.v2)
print v1op v2op >> $values_file
let low1 = v1op - $sweep
let high1 = v1op + $sweep
let low2 = v2op - $sweep
let high2 = v2op + $sweep
set v1op = \$&v1op
set v2op = \$&v2op
set low1 = \$&low1
set high1 = \$&high1
set low2 = \$&low2
set high2 = \$&high2
alter vh1 dc = \$v1op
alter vh2 dc = \$v2op
alter rh1 = 1m
alter rh2 = 1m
dc vh1 \$low1 \$high1 $sweep_step
wrdata [file join $dir stage.dat] i(vh2)
alter vh1 dc = \$v1op
alter vten dc = $supply
dc vh2 \$low2 \$high2 $sweep_step
wrdata [file join $dir pair.dat] i(vh2)
alter vten dc = 0
alter rh1 = 1e15
alter rh2 = 1e15

alter cp1 capacitance = 1e-20
alter cp2 capacitance = 1e-20
"
    foreach code $compared {
        append control "[code_pins $code]
ac dec 100 100k 200meg
write [file join $dir ac$code.raw] v(vsig) v(xdut.v2) v(vout)
"
    }
}

spice transistors "
.include $env(SIGNOFF_HEADER)
.include $env(SIGNOFF_NETLIST)
.include $root/build/dhole_biquad.spice
.include $root/benches/common.inc
vsrc vsig 0 dc {vcm_in} ac 1 portnum 3 z0 50
vten test_en 0 0

* ports on v1 and v2 through 1 F, so that the operating point stays the circuit's own
vp1 p1 0 dc 0 ac 0 portnum 1 z0 50
cp1 p1 xdut.xcore.v1 1
vp2 p2 0 dc 0 ac 0 portnum 2 z0 50
cp2 p2 xdut.v2 1

* DC holds on v1 and v2 for the compression sweeps, open until altered
vh1 h1 0 dc {vcm_in}
rh1 h1 xdut.xcore.v1 1e15
vh2 h2 0 dc {vcm_in}
rh2 h2 xdut.v2 1e15

.control
* Gmin stepping from the start: plain Newton fails on this circuit and only adds to
* each operating point. A stepping run that fails falls back to a transient that can
* leave the bias off, so every code's gm is checked below.
option klu noopiter
$control
.endc"
set stream [open $values_file]
set log [read $stream]
close $stream

set iref [value $log iref_ua]
puts "iref_ua = $iref"
if {$iref < 1} {
    error "the bias is off: iref $iref uA"
}
foreach group {v1 v2 cc} {
    set mim($group) [value $log mim_$group]
    set wire($group) [dict get $capacitors wire_$group]
}
set c1 [expr {$mim(v1) + $wire(v1)}]
set c2 [expr {$mim(v2) + $wire(v2)}]
set cc [expr {$mim(cc) + $wire(cc)}]
puts [format "netlist: C1 %.4f pF (MIM %.4f), C2 %.4f pF (MIM %.4f), v1 to v2 %.1f fF" \
    [expr {$c1 * 1e12}] [expr {$mim(v1) * 1e12}] [expr {$c2 * 1e12}] [expr {$mim(v2) * 1e12}] [expr {$cc * 1e15}]]

# model parameters at each anchor, taken where the phase of v2 crosses -90 degrees
foreach code $anchors {
    set rows [read_grid [file join $dir y$code.dat] 6]
    set frequency [grid_f0 $rows]
    set omega [expr {2 * acos(-1) * $frequency}]
    set bridge [list 0 [expr {$omega * $cc}]]
    lassign [at_frequency $rows $frequency] y11 y12 y13 y21 y22 y23

    set stage_a [cadd $y12 $bridge]
    set stage_b [cneg [cadd $y21 $bridge]]
    lassign [pole_fit $stage_a $omega "stage a at code $code"] gm1 tau1
    lassign [pole_fit $stage_b $omega "stage b at code $code"] gm2 tau2
    lassign [pole_fit [cdiv [cneg $y13] $stage_a] $omega "the input network at code $code"] gain_in tau_in
    set self [csub $y22 $stage_b]
    set parameters($code) [dict create gm1 $gm1 gm2 $gm2 tau1 $tau1 tau2 $tau2 gain_in $gain_in tau_in $tau_in \
        go1 [lindex $y11 0] go2 [lindex $self 0] \
        cload1 [expr {[lindex $y11 1] / $omega - $c1 - $cc}] \
        cload2 [expr {[lindex $self 1] / $omega - $c2 - $cc}]]
    set extracted($code) $frequency
    if {$gm1 < 20e-6 || $gm2 < 20e-6} {
        error "gm at code $code is [expr {$gm1 * 1e6}] and [expr {$gm2 * 1e6}] uS, an operating point with the bias off"
    }
}

# bias and DAC alone at every code, the DAC's output held at the core's diode voltage
set ibias_v [value $log ibias_v]
set dac_file [file join $dir dac_values.txt]
file delete $dac_file
set control {}
foreach code $codes {
    append control "[code_pins $code]
op
let ibias_code$code = abs(i(vhold)) * 1e6
print ibias_code$code >> $dac_file
"
}
spice dac "
.include $env(SIGNOFF_HEADER)
.include $env(SIGNOFF_NETLIST)
.include $root/build/dhole_biquad.spice
vdd vdd 0 {vdd}
vss vss 0 0
vc0 code0 0 0
vc1 code1 0 0
vc2 code2 0 0
vc3 code3 0 0
vc4 code4 0 0
vc5 code5 0 0
xbias iref ifol vcm vdd vss bias
xdac iref ibias code0 code1 code2 code3 code4 code5 vdd vss dac
vhold ibias 0 dc $ibias_v
* the follower's sink diode
XMfol ifol ifol vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.control
option klu noopiter
$control
.endc"
set stream [open $dac_file]
set dac_log [read $stream]
close $stream
foreach code $codes {
    set current($code) [value $dac_log ibias_code$code]
    if {$current($code) < 0.5} {
        error "the DAC gives $current($code) uA at code $code, so the bias is off"
    }
}

# every other code between its anchors, linear in ln(I), gm as a power law of I
proc between {xs ys x power} {
    for {set k 0} {$k < [llength $xs] - 2} {incr k} {
        if {$x <= [lindex $xs $k+1]} break
    }
    lassign [lrange $xs $k $k+1] x0 x1
    lassign [lrange $ys $k $k+1] y0 y1
    set share [expr {($x - $x0) / ($x1 - $x0)}]
    if {$power} {
        return [expr {exp(log($y0) + $share * (log($y1) - log($y0)))}]
    }
    return [expr {$y0 + $share * ($y1 - $y0)}]
}
set anchor_x [lmap code $anchors {expr {log($current($code))}}]
foreach code $codes {
    if {$code in $anchors} continue
    set x [expr {log($current($code))}]
    set values [dict create]
    foreach key {gm1 gm2 tau1 tau2 gain_in tau_in go1 go2 cload1 cload2} {
        set ys [lmap anchor $anchors {dict get $parameters($anchor) $key}]
        dict set values $key [between $anchor_x $ys $x [expr {$key in {gm1 gm2}}]]
    }
    set parameters($code) $values
}

set nominal_parameters $parameters($nominal)
puts [format "code %d: gm1 %.1f uS, gm2 %.1f uS, stage delay %.3f and %.3f ns, input %.4f with %.3f ns" $nominal \
    [expr {[dict get $nominal_parameters gm1] * 1e6}] [expr {[dict get $nominal_parameters gm2] * 1e6}] \
    [expr {[dict get $nominal_parameters tau1] * 1e9}] [expr {[dict get $nominal_parameters tau2] * 1e9}] \
    [dict get $nominal_parameters gain_in] [expr {[dict get $nominal_parameters tau_in] * 1e9}]]
puts [format "code %d: transistor load %.1f fF on v1, %.1f fF on v2; go %.2f and %.2f uS" $nominal \
    [expr {[dict get $nominal_parameters cload1] * 1e15}] [expr {[dict get $nominal_parameters cload2] * 1e15}] \
    [expr {[dict get $nominal_parameters go1] * 1e6}] [expr {[dict get $nominal_parameters go2] * 1e6}]]

# test pair, temperature and compression; the small-signal normal mode at the
# corner's temperature, which the sweep uses, needs none of them
lassign {0 0 0 0 0 0} test_ratio ctest tc_gm1 tc_gm2 k3 k3test
if {$full} {
    # test pair and the change of v2's capacitance in test mode, at the nominal code;
    # the pair's gm follows stage b's over the codes
    set omega [expr {2 * acos(-1) * $extracted($nominal)}]
    set nominal_grid [at_frequency [read_grid [file join $dir y$nominal.dat] 6] $extracted($nominal)]
    set test [lindex [at_frequency [read_grid [file join $dir ytest.dat] 1] $extracted($nominal)] 0]
    set change [csub $test [lindex $nominal_grid 4]]
    set test_ratio [expr {-[lindex $change 0] / [dict get $nominal_parameters gm2]}]
    set ctest [expr {[lindex $change 1] / $omega}]

    # gm slope over temperature at the nominal code
    lassign [at_frequency [read_grid [file join $dir ytemp.dat] 2] $extracted($nominal)] y12 y21
    set bridge [list 0 [expr {$omega * $cc}]]
    set slope [expr {1.0 / ($other_temperature - $temperature)}]
    set tc_gm1 [expr {([cabs [cadd $y12 $bridge]] / [cabs [cadd [lindex $nominal_grid 1] $bridge]] - 1) * $slope}]
    set tc_gm2 [expr {([cabs [cadd $y21 $bridge]] / [cabs [cadd [lindex $nominal_grid 3] $bridge]] - 1) * $slope}]

    # compression of stage b, and of the test pair: the test-mode sweep of v2 holds
    # stage b as well, whose share is the v1 sweep mirrored
    set v1op [value $log v1op]
    set v2op [value $log v2op]
    set stage_points [read_points [file join $dir stage.dat] $v1op]
    lassign [odd_fit $stage_points $sweep] g1 g3
    set k3 [expr {$g3 / $g1}]
    set pair_points {}
    foreach {x i} [read_points [file join $dir pair.dat] $v2op] {
        foreach {y j} $stage_points {
            if {abs($x + $y) < 1e-6} {
                lappend pair_points $x [expr {$i - $j}]
            }
        }
    }
    lassign [odd_fit $pair_points $sweep] pair_g1 pair_g3
    set k3test [expr {$pair_g3 / $pair_g1}]

    puts [format "test pair %.3f of gm2, v2 %+.1f fF in test mode, gm %+.0f and %+.0f ppm/K to %g C, cubic %.3f /V2 (stage) and %.3f /V2 (test pair)" \
        $test_ratio [expr {$ctest * 1e15}] [expr {$tc_gm1 * 1e6}] [expr {$tc_gm2 * 1e6}] $other_temperature $k3 $k3test]
} else {
    puts "mismatch sample: no test pair, temperature slope or cubic term, and no comparison with the transistors' f0"
}

# the model at every code, one instance each, in the corner's temperature.
# The nodesets keep the operating point off the false roots that the stages'
# saturation allows far from vcm.
set model_file [file join $dir model_values.txt]
set cards {}
set control {}
foreach code $codes {
    set values $parameters($code)
    append cards ".model code$code dhole_biquad gm1=[dict get $values gm1] gm2=[dict get $values gm2]\
 tc_gm1=$tc_gm1 tc_gm2=$tc_gm2 tmeas=$temperature\
 tau1=[dict get $values tau1] tau2=[dict get $values tau2] k3=$k3\
 gain_in=[dict get $values gain_in] tau_in=[dict get $values tau_in]\
 c1=$c1 c2=$c2 cc=$cc cload1=[dict get $values cload1] cload2=[dict get $values cload2]\
 go1=[dict get $values go1] go2=[dict get $values go2]\
 gtest=[expr {$test_ratio * [dict get $values gm2]}] k3test=$k3test ctest=$ctest\n"
    append cards "n$code vin a$code b$code code$code\n.nodeset v(a$code)=0.9 v(b$code)=0.9\n"
    append control "let phase = 180 / pi * cph(v(b$code))
meas ac f0_code$code when phase = -90
meas ac gain_code$code find vdb(b$code) at=4meg
print f0_code$code gain_code$code >> $model_file
"
}
file delete $model_file
spice model "
.temp $temperature
vin vin 0 dc 0.9 ac 1
$cards
.control
ac dec 2000 4meg 80meg
$control
.endc"
set stream [open $model_file]
set log [read $stream]
close $stream

set stream [open [file join $dir model_sweep.csv] w]
puts $stream "code,model_f0_mhz,transistor_f0_mhz,gm1_us,gm2_us,dac_ua,anchor"
set frequencies {}
foreach code $codes {
    set model($code) [value $log f0_code$code]
    set gain [value $log gain_code$code]
    if {abs($gain) > 1} {
        error "the model's gain at code $code is $gain dB at 4 MHz, so its operating point is not the filter's"
    }
    lappend frequencies $model($code)
    set transistor ""
    if {$full && $code in $compared} {
        set response [exec python3 -m meas.ac [file join $dir ac$code.raw] --in v(vsig) --mid v(xdut.v2) --out v(vout)]
        set transistor [value $response f0_mhz]
        set error [expr {100.0 * ($model($code) / ($transistor * 1e6) - 1)}]
        puts [format "code %d: model %.4f MHz, transistors %.4f MHz (small-signal grid %.4f)" $code \
            [expr {$model($code) / 1e6}] $transistor [expr {$extracted($code) / 1e6}]]
        puts "f0_error_pct = $error"
    }
    puts $stream [format "%d,%.6f,%s,%.3f,%.3f,%.4f,%d" $code [expr {$model($code) / 1e6}] $transistor \
        [expr {[dict get $parameters($code) gm1] * 1e6}] [expr {[dict get $parameters($code) gm2] * 1e6}] \
        $current($code) [expr {$code in $anchors}]]
}
close $stream

lassign [sweep_figures $frequencies $nominal] low high step where
puts [format "largest step between codes %d and %d, where the DAC steps by %.3f%%" [expr {$where - 1}] $where \
    [expr {100.0 * ($current($where) / $current([expr {$where - 1}]) - 1)}]]
puts "span_low_pct = $low"
puts "span_high_pct = $high"
puts "max_step_pct = $step"
