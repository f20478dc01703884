# dhole-biquad datasheet

Preliminary: every figure here comes from simulation in ngspice with the sky130A models, and the run that made it is named beside it. The core (both OTA stages, C1, C2, the test pair and the switches) is simulated from its drawn layout, extracted with capacitance only. The bias, DAC, follower and squarer are simulated from their schematics with estimated wire loads. The 64-code curves come from the Verilog-A model, whose parameters are taken from transistor runs at each corner. No silicon has been measured.

## Description

dhole-biquad is a second-order 20 MHz Butterworth low-pass filter IP for SKY130, the anti-alias filter in front of the line-side ADC of a copper-Ethernet PHY. One linearised two-input OTA (stages a and b, each a folded cascode) and two grounded MIM capacitors (C1 and C2, 18 and 6 units of one MIM cell, about 4.06 and 2.11 pF with their wiring and device loads) form the biquad, with

    f0 = sqrt(Gm1·Gm2 / (C1·C2)) / (2π),    Q = sqrt(C2 / C1) with equal Gm.

A native source follower drives the ADC's 1 pF sampling capacitor. A constant-gm bias (a beta multiplier on res_high_po) and a 6-bit exponential current DAC (I = I0·(42/41)^code, 2.44% a code) set Gm, so f0 follows 1/(R·C) and the code trims the remaining process spread. In test mode the input is isolated, a plain differential test pair makes the filter oscillate near f0, a squarer turns the oscillation into a clock, and the freq_counter logic counts it against the tester's 10 MHz clock, so a tester trims the part without an analog source.

## Block diagram

```
 vin ──[TG]──┬─ stage a ──► v1 (C1) ──┐
 vcm ──[TG]──┘      ▲                 ├─ stage b ──► v2 (C2) ──► follower ──► vout (ADC, 1 pF)
                    └──── v2 ◄────────┘     ▲                         │
                                   test pair (test_en)                └─[45 fF]─ squarer ──► clk_out ──► freq_counter ──► count[9:0], done
 bias (beta multiplier, res_high_po) ──► DAC (code[5:0], 42/41 a code) ──► ibias ──► stage a, stage b, test pair
```

| Block | What it does |
|---|---|
| bias | constant-gm beta multiplier on res_high_po with a start-up device; a VGS/R share taken out of its PMOS diode sets the temperature slope of f0; cascoded copies to the DAC and the follower |
| dac | six cascoded switched mirrors in cascade, each bit a whole-unit ratio within 0.02% of (42/41)^(2^i); from code 0 to 63 the current grows by 4.56 |
| ota_stage (a and b) | folded-cascode two-input OTA, inputs as common-centroid quads, mirrors cascoded on both sides |
| core | both stages, C1 and C2 (18 and 6 units of one MIM cell interleaved in one array with a dummy ring), the input transmission gates, the replica device that holds the bias diode at the tails' VDS, the test pair, a 220 fF pad capacitor on v2 switched out in test mode, the kick and its delay; drawn in Magic |
| follower | native NMOS source follower with a degenerated, filtered sink |
| squarer | two AC-coupled self-biased inverter stages, a tracking third stage and the output inverter, each with its own supply header, for a 50% duty cycle down to about 32 mVpp at its input |
| freq_counter | synthesisable SystemVerilog: a 64-period gate on clk_ref, one synchroniser and counter on each clk_osc edge, count = edges in 6.4 us |

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V |
| vin | in | signal, DC-coupled, common mode 0.9 V ± 50 mV, from up to 1 kOhm; about 0.34 pF to ground |
| vout | out | follower output into 1 pF, about 0.5 V below the filter's output node |
| code[5:0] | in | trim code, static CMOS levels; nominal code 36 |
| test_en | in | high: test mode (input isolated, test pair and squarer on, pad capacitor off, starting kick) |
| clk_out | out | squarer clock, CMOS levels, valid in test mode only; goes to freq_counter's clk_osc |

freq_counter: clk_ref (in, 10 MHz tester clock), rst_n (in, asynchronous reset, active low), start (in, a rising edge begins a count), clk_osc (in, from clk_out), count[9:0] (out, clk_osc edges in 64 clk_ref periods), done (out, count valid).

## Operating conditions

| Condition | Range |
|---|---|
| Supply | 1.71 to 1.89 V |
| Temperature | -40 to 85 C |
| Input common mode | 0.85 to 0.95 V |
| Source resistance | up to 1 kOhm |
| Load at vout | 1 pF (the ADC's sampling capacitor) |
| Trim | once, at 27 C and 1.8 V |

The sign-off corners are tt (tt models, 1.8 V, 27 C, typical resistors and capacitors), slow (ss, 1.71 V, -40 C, high resistors and capacitors) and fast (ff, 1.89 V, 85 C, low resistors and capacitors). The crossings of these ranges (slow process cold at 1.89 V, fast process hot at 1.71 V, and the passives against the transistors both ways) are run outside CI and kept in the corner-closing runs beside this datasheet.

## Electrical characteristics

| Row | Limit | tt | slow | fast | From | Status |
|---|---|---|---|---|---|---|
| f0_typical | 19.2 to 20.8 MHz | 19.97 |  |  | schematic | met |
| passband_gain | -3 to 1 dB | -1.763 | -1.625 | -2.005 | schematic | met |
| peaking | at most 0.5 dB | 0.07571 | 0.02053 | 0.2018 | schematic | met |
| peaking_mismatch | at most 0.5 dB | 0.1331, worst of 10 samples at tt |  |  | schematic | met |
| f0_untrimmed | none (MHz) | 19.97 | 16.02 | 24.54 | schematic | reported (stretch row) |
| f0_trimmed | 19.2 to 20.8 MHz | 20.87 to 21.75 | 19.68 to 20.75 | 23.21 to 24.36 | schematic | missed, open |
| f3db_trimmed | none (MHz) | 24.29 to 24.81 | 22.27 to 22.85 | 28.21 to 28.75 | schematic | reported (stretch row) |
| trim_code_spare | 2 to 61 | 41 | 52 | 33 | schematic | met (stretch row) |
| hd3 | at most -40 dBc | -83.81 | -66.28 | -74.44 | schematic | met |
| hd3_stretch | at most -46 dBc | -83.81 | -66.28 | -74.44 | schematic | met (stretch row) |
| follower_saturation | at least 0 mV | 184.5 | 272.2 | 74.06 | schematic | met |
| noise | at most 200 uVrms | 149.3 | 135.5 | 158.8 | schematic | met |
| power | at most 3 mW | 1.43 |  |  | schematic | met |
| stability | at most 10 % | 6.937 | 5.713 | 8.677 | schematic | met |
| startup_time | at most 5 us | 2.086 | 1.51 | 2.232 | schematic | met |
| startup_current | at least 2 uA | 5.906 | 3.956 | 8.453 | schematic | met |
| osc_start | at most 2 us | 0.1711 to 0.2002 | 0.2186 to 0.9126 | 0.1384 to 0.1566 | schematic | met |
| osc_start_mismatch | at most 2 us | 0.4846, worst of 5 samples at tt |  |  | schematic | met |
| osc_frequency | -2 to 2 % | -20.95 to -2.895 | -10.33 to -1.583 | -37.08 to -5.201 | schematic | missed, open |
| model_agreement | -2 to 2 % | -0.1773 to -0.1434 | -0.09225 to -0.05315 | -0.2828 to -0.2402 | schematic | met |
| dac_span_low | at least 30 % | 43.93 | 47 | 41.35 | schematic | met |
| dac_span_high | at least 30 % | 39.71 | 47.34 | 32.89 | schematic | met |
| dac_step | at most 2 % | 1.798 | 1.933 | 1.706 | schematic | met |
| dac_step_mismatch | at most 2 % | 1.906, worst of 10 samples at tt |  |  | schematic | met |
| counter_bench | at most 0 | 0 |  |  | configured | met |
| counter_reset | at most 0 | 0 |  |  | configured | met |
| flow_violations | at most 0 | 0 |  |  | configured | met |
| flow_slack_slow | at least 0 ns | 0.4109 |  |  | configured | met |
| flow_slack_fast | at least 0 ns | 0.124 |  |  | configured | met |
| osc_duty | 45 to 55 % | 49.13 to 49.41 | 47.52 to 48.34 | 48.48 to 49.68 | schematic | met |
| trim_prediction | -0.4 to 0.4 % | -6.825 | -1.15 | -16.31 | schematic | missed, open |
| trim_reach_high | at least 20 MHz | 23.98, worst of 10 samples at slow |  |  | schematic | met |
| trim_reach_low | at most 20 MHz | 15.73, worst of 10 samples at fast |  |  | schematic | met |

Every figure in this table comes from one run, the CI run on commit cc8ece9: `HOME= .ci/run` in a clean clone on 2026-12-25, which ran `signoff run signoff/biquad.toml` (ending SIGNOFF OPEN) and `signoff run signoff/core.toml` (SIGNOFF PASS). The table was printed by `python3 tools/results_table.py` from that run's values. tt, slow and fast are the sign-off corners above. A range is given where a bench prints several readings (the osc bench at codes 20, 36 and 52, the trim's five readings over temperature and supply, the model against the transistors at codes 0, 36 and 63), and a mismatch row gives the worst of its fixed-seed samples at tt (10 samples; 5 for osc_start_mismatch).

The From column is what the sign-off reports for each row. It reads "schematic" for every analog row because the bias, DAC, follower and squarer have no layout; inside those runs the core is always its extracted netlist (build/core_extracted.spice, from `make layout`), as the sign-off's note on the run says. The rows model_agreement and dac_* are the Verilog-A model's figures, with its parameters taken at that corner from transistor runs. The counter and flow rows ("configured") are judged at one corner: the counter bench is logic in Icarus Verilog, and the flow reports its own slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) corners with a 5% derate. f0_typical is set at tt only; the other corners are trimmed in f0_trimmed. The noise row is an estimate from .noise integrated over 100 kHz to 40 MHz, since the kit's devices are silent in transient. The rows osc_duty, trim_prediction, trim_reach_high and trim_reach_low are the project's own, beside the specification's. startup_time is the bias block alone: the time from the start of a 1 us supply ramp until its reference current (Mref's drain current) is within 2% of its final value, and startup_current is that final value. The DAC's output current, and with it the filter, settle later than the reference, and no row covers that.

Three rows miss and stand on the open list (signoff/pending): f0_trimmed, osc_frequency and trim_prediction. All three come from one cause, the count in test mode, described under the trim below. Every other row is met at every corner.

Drift of f0 at the nominal code 36 at the vin pin, from `signoff sim signoff/biquad.toml ac` with `--at temp=-40,27,85 --at vdd=1.8`, `--at vdd=1.71,1.8,1.89` and `--at temp=27 --at vdd=1.71,1.8,1.89` on the circuits of commit cc8ece9 (the target of the second cut was ±1.2% over temperature and ±0.3% over supply; both miss and stand on the open list):

| Process | -40 C, 1.8 V | 85 C, 1.8 V | 1.71 V, 27 C | 1.89 V, 27 C | 1.71 V, corner's own temperature | 1.89 V, corner's own temperature |
|---|---|---|---|---|---|---|
| tt | +0.40% | -1.18% | -0.46% | +0.37% | -0.46% (27 C) | +0.37% (27 C) |
| ss, high R and C | -1.01% | -0.33% | -0.45% | +0.37% | -0.59% (-40 C) | +0.47% (-40 C) |
| ff, low R and C | +1.90% | -2.17% | -0.54% | +0.41% | -1.28% (85 C) | +0.59% (85 C) |

Each figure is against the same process at 27 C and 1.8 V (or at the corner's own temperature and 1.8 V in the last two columns). The reference current's sigma over the ten tt mismatch samples is 2.08% (5.73 to 6.19 uA, the ac bench's mismatch runs of the CI run on commit cc8ece9).

## f0 at the pin and behind a source

f0 is the -90 degree point of v2 against the IP's own vin pin. The pin carries the input transmission gate, stage a's input pair behind it and the replica device, about 0.34 pF to ground, so a source resistance R lags the pin by atan(2π·f·R·Cin), and the -90 degree point seen from the source sits lower by a fraction of about 0.71·2π·f0·R·Cin (3% at 1 kOhm). The sign-off benches drive the pin through 1 kOhm and print both:

| Corner | f0 at the vin pin | f0 behind 1 kOhm | Input capacitance |
|---|---|---|---|
| tt | 19.965 MHz | 19.414 MHz | 0.336 pF |
| slow | 16.017 MHz | 15.675 MHz | 0.301 pF |
| fast | 24.540 MHz | 23.751 MHz | 0.341 pF |

The pin's capacitance is taken from the lag of v(vin) behind the source at 1 MHz through the bench's 1 kOhm. Both come from the ac runs of the CI run on commit cc8ece9 (code 36, each corner's own supply and temperature), printed by `python3 tools/datasheet_figures.py`. The tester's trim runs in test mode, where the input is isolated and no source is connected, so it can only set the IP's own f0, the one at the pin. A user with another source resistance places f0 behind it from the lag above.

## Where f0 comes from

Equation (2) of the single-OTA biquad paper gives f0 = sqrt(Gm1·Gm2/(C1·C2))/2π. Here it is taken from the drawn core at tt and code 36, with the node capacitances split into MIM, extracted wiring (the v1 to v2 coupling counted on both nodes) and the devices' own loads, and with the stages' Gm in the circuit:

| Node | MIM | Wiring | Devices | Total |
|---|---|---|---|---|
| v1 | 3.347 pF | 0.667 pF | 0.042 pF | 4.055 pF |
| v2 | 1.326 pF | 0.576 pF | 0.204 pF | 2.106 pF |

Gm1 is 376.1 uS and Gm2 378.5 uS at the DAC's code-36 current, and equation (2) gives 20.547 MHz, against 19.965 MHz measured at the pin. The measured point sits 2.8% lower, which a delay of about 0.33 ns in stage a's current would explain to first order, since such a delay puts the -90 degree point at w0/sqrt(1 + 1.41·w0·τ1) when Gm2/C2 is 1.41·w0, as it is here. The model bench's pole fits give 0.70 ns for stage a and 0.46 ns for stage b, which by the same formula would give 19.35 MHz. Those fits also carry the v1 to v2 coupling and the stages' output conductance, and the two figures are not reconciled here. The values are from the model bench of the CI run on commit cc8ece9, which takes them from the transistors' three-port admittances at the anchor codes (printed by `python3 tools/datasheet_figures.py`).

## Frequency response

![Gain from vin to vout at the nominal code (dashed) and at the trimmed code (solid) at tt, slow and fast](img/ac_response.png)

Gain from vin (behind 1 kOhm) to vout (1 pF) at the nominal code 36 at tt, slow and fast, and at the code that the trim below chooses for each process at the tester's 27 C and 1.8 V. Plotted by `python3 tools/plot_response.py` from the ac and trim runs of the CI run on commit cc8ece9.

## Harmonic distortion

HD2 and HD3 at vout for 100 mVpp at 5 MHz at the nominal code, from the hd3 runs of the CI run on commit cc8ece9: -55.8 dBc at tt (HD3 -83.8 dBc), -47.1 dBc at slow (HD3 -66.3 dBc), -57.8 dBc at fast (HD3 -74.4 dBc). The specification limits HD3 only (at most -40 dBc, and -46 dBc as a stretch row), and HD2 is reported beside it. Read along the chain at slow on the schematic core, HD2 is -68 dBc at the pin, -59 dBc at v1 and -55 dBc at v2, so the stages make it, and the replica device, whose filter had followed the tone halfway, accounted for 6 to 8 dB of it (design failure note on the replica filter). The drawn core's own HD2 at slow, about -47 dBc, was not separated further.

## Trim procedure

The tester trims once, at 27 C and 1.8 V, with vin left at 0 V behind its source:

1. Set the code to 36. Hold rst_n low, then high. Raise test_en; 2.5 us later raise start on the 10 MHz clk_ref. Wait for done (64 clk_ref periods, 6.4 us, then two clk_ref periods) and read count. The oscillation frequency is count / (2 · 6.4 us), since both clk_osc edges are counted.
2. If that frequency is below the target, count again at code 52, otherwise at code 20. Make the second count as the first: lower test_en, set the new code, and run step 1 again from rst_n, with start 2.5 us after test_en rises. The trim bench makes each count that way, from the settled normal-mode operating point at its code (the code held on the pins from the start, test_en rising from normal mode). A count begun soon after the code changes with test_en still high reads low, since the oscillation's frequency is still moving to its new value. How long the IP needs in normal mode after a code change before test_en rises was not measured.
3. Fit f0² = A + B·I(code) through the two points, with I(code) = (42/41)^code, the DAC's current table (the square-root law of gm in strong inversion).
4. Choose the code whose predicted f0 is nearest the target (20 MHz), lower test_en, and hold that code on the static pins.

The power row holds with vin inside its common-mode range. Before test_en rises and after it falls, with vin at 0 V, the input replica device Mrep (its gate is the input node) is off, ibias rises to the supply and the supply current rises many times over: the power bench with vin at 0 V (`signoff sim signoff/biquad.toml power --at vcm_in=0`, on the circuits of commit f8e81b7, each corner at its own supply and temperature) draws 8.74 mA at tt (15.7 mW), 7.73 mA at slow and 9.73 mA at fast, so a supply limit or current screen taken from the power row would reject good parts during the trim.

The trim bench (benches/trim.tcl) runs exactly this with freq_counter acting in ngspice through d_cosim, and then reads f0 at the chosen code at 27 C and 1.8 V and at the four combinations of -40 and 85 C with 1.71 and 1.89 V, so the drift after trim is included.

![v2 and clk_out at the start of test mode at code 36 at tt, slow and fast](img/testmode_start.png)

The oscillation on v2 and clk_out after test_en rises at 0.5 us, at code 36, at tt, slow and fast. Plotted by `python3 tools/plot_testmode.py` from the osc runs of the CI run on commit cc8ece9.

### Accuracy after trim

f0 at the chosen code, read after the trim over temperature and supply, on the extracted core, from the trim runs of the CI run on commit cc8ece9. The limit is 19.2 to 20.8 MHz at every reading. The prediction error is the fit's predicted f0 at the chosen code against the -90 degree f0 at that code at 27 C and 1.8 V.

| Process | Counts (code 36, second code) | Code | Prediction error | 27 C, 1.8 V | -40 C, 1.71 V | -40 C, 1.89 V | 85 C, 1.71 V | 85 C, 1.89 V |
|---|---|---|---|---|---|---|---|---|
| tt | 233, 308 (52) | 41 | -6.82% | 21.43 MHz | 21.56 MHz | 21.75 MHz | 20.87 MHz | 21.20 MHz |
| ss, high R and C | 197, 258 (52) | 52 | -1.15% | 20.39 MHz | 20.48 MHz | 20.75 MHz | 19.68 MHz | 20.17 MHz |
| ff, low R and C | 275, 173 (20) | 33 | -16.31% | 23.92 MHz | 24.18 MHz | 24.36 MHz | 23.21 MHz | 23.59 MHz |

The trim misses at tt and fast. The fit needs the two counts to sit at the -90 degree f0 of their codes, but the count runs below it by an amount that grows as the code falls and from slow to fast: at codes 20, 36 and 52 it reads -21.0, -8.8 and -2.9% from f0 at the pin at tt, -10.3, -3.9 and -1.6% at slow, and -37.1, -16.6 and -5.2% at fast (osc bench, same run). The test pair's negative conductance grows about as its current and the stage's Gm only as about I^0.6, so the oscillation grows until the stages compress (93 to 436 mVpp at v2), most at low codes and at fast. The fit's slope is then wrong. At the chosen code it predicts f0 6.8% (tt) and 16.3% (fast) below the -90 degree f0 there, so the part ends high. At slow, where the counts are close, the trimmed part stays within 19.68 to 20.75 MHz over temperature and supply, inside the limit. The three rows stand on the open list with the attempts recorded in the design failure notes on the test-to-normal gap, on the count on the extracted core, on amplitude control of the test pair and on the third cut's test pair. That test pair (an amplitude loop holding 40 mVpp, a delay path through copies of both stage outputs, and steering in both modes) was built twice and is not in the design yet.

### Trim on the model

The same procedure runs on the Verilog-A model's 64-code sweep for targets from 16 to 24 MHz at each corner (`make trim-sweep`, written to the trim on the model beside this datasheet). There a count stands for the model's -90 degree f0, rounded down to whole clk_out edges, so the count's own gap is left out and the fit law and the code step are seen alone. For the 20 MHz target the prediction is within -0.10% (tt), -0.06% (slow) and -0.50% (fast) of the model's f0 at the chosen code, and the chosen code is within -0.45, +0.70 and +0.92% of 20 MHz. Over the targets that the codes reach, the chosen code lands within 1.15% (tt), 0.92% (slow) and 0.92% (fast) of the target, about half of one code step, and the prediction misses the model's f0 by at most -0.52% at tt, -0.35% at slow and -0.50% at fast. At slow the top code reaches 23.08 MHz, so the 23.5 and 24 MHz targets end 1.8 and 3.8% low. The sweep ran on the circuits of commit d36bc11 at each corner's own supply and temperature, not the tester's 27 C and 1.8 V, and the model takes f0 against the 1 kOhm source.

## f0 against code

![f0 against the trim code from the Verilog-A model at tt, slow and fast, with the transistor points](img/f0_code.png)

f0 of the Verilog-A model (model/dhole_biquad.va) at every code at tt, slow and fast, with the transistors' f0 (the ac circuit, extracted core, against the 1 kOhm source as the model takes it) at codes 0, 36 and 63. Plotted by `python3 tools/plot_model.py` from the model runs of the CI run on commit cc8ece9. The model's gm at each code is taken from the bias and DAC on transistors at all 64 codes and from the stage's gm per current measured at nine codes, at the corner's own supply and temperature.

| Corner | Code 0, model / transistors | Code 36 | Code 63 | Largest step | Span below and above code 36 |
|---|---|---|---|---|---|
| tt | 10.870 / 10.887 MHz (-0.16%) | 19.386 / 19.414 MHz (-0.14%) | 27.083 / 27.131 MHz (-0.18%) | 1.80% | 43.9%, 39.7% |
| slow | 8.302 / 8.306 MHz (-0.05%) | 15.663 / 15.675 MHz (-0.08%) | 23.079 / 23.100 MHz (-0.09%) | 1.93% | 47.0%, 47.3% |
| fast | 13.897 / 13.934 MHz (-0.26%) | 23.694 / 23.751 MHz (-0.24%) | 31.487 / 31.576 MHz (-0.28%) | 1.71% | 41.3%, 32.9% |

## Layout

![The drawn core: PMOS and NMOS rows around one routing channel, the C1 and C2 array below](img/core_layout.png)

The core is drawn by layout/core.tcl in Magic with the kit's device generators, and `make layout` writes build/core.gds and the extracted netlist that every filter bench simulates. It is about 851 um by 194 um (0.165 mm² in the sign-off's area figure) and holds both stages, the test pair, the input gates, the test-mode logic and delay, and the capacitor array. C1 (18 units) and C2 (6 units) are drawn from one 9.42 um MIM cell and interleaved in one 2 by 12 array inside a ring of dummy units, both stages' tails stand either side of the bias diode that they mirror, and each stage's input pairs are split A B B A with a dummy finger at each end. v1 and v2 run on 3.6 um tracks, with a series resistance of 2.46 Ohm and 2.79 Ohm at the worst drain, from the script's geometry (extraction is C only). The bias, DAC, follower and squarer are not drawn yet; their wire loads are estimates in the schematic. `signoff run signoff/core.toml` in the CI run on commit cc8ece9 found zero DRC errors in Magic's rules and the KLayout deck, an LVS match and 4.83 pF of extracted wiring capacitance, and the core alone at 14.07 uA of bias current (the DAC's output at code 36 at tt) gave f0 19.967 MHz at tt against its vin pin (extracted, limit 19.2 to 20.8 MHz). The image is rendered from build/core.gds by `klayout -zz -r tools/layout_png.py`.

![freq_counter placed and routed with OpenROAD on sky130hd](img/counter_layout.png)

freq_counter is placed and routed by flow/run.sh with OpenROAD-flow-scripts on sky130hd (`make flow`), and static timing is run at the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) corners with a 5% derate, clk_ref timed at 10 MHz and clk_osc at 50 MHz (the oscillation reaches about 30 MHz). In the CI run on commit cc8ece9 the routed block had no DRC violation, and its worst slack was 0.411 ns at the slow corner and 0.124 ns at the fast one, both hold (setup slack 7.69 and 9.15 ns; recovery and removal on the resets are included). The counter's own bench (benches/counter, Icarus Verilog) ran 248 checks of count and done, over 10 to 30 MHz, duty cycles of 45 and 55%, a 16-step sweep of clk_osc's phase against clk_ref (totals of 254 and 255, odd ones among them), two counts in a row without rst_n, a dead clk_osc and a start raised during a count, with no failure, and its reset test found no unknown output.
