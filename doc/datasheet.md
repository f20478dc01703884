# dhole-biquad datasheet

Preliminary: every figure here comes from simulation in ngspice with the sky130A models, and the run that made it is named beside it. The core (both OTA stages, C1, C2, the test pair and the switches) is simulated from its drawn layout, extracted with capacitance only. The bias, DAC, follower and squarer are simulated from their schematics with estimated wire loads. The 64-code curves come from the Verilog-A model, whose parameters are taken from transistor runs at each corner. No silicon has been measured.

## Description

dhole-biquad is a second-order 20 MHz Butterworth low-pass filter IP for SKY130, the anti-alias filter in front of the line-side ADC of a copper-Ethernet PHY. One linearised two-input OTA (stages a and b, each a folded cascode) and two grounded MIM capacitors (C1 and C2, about 3.7 and 1.74 pF with their wiring) form the biquad, with

    f0 = sqrt(Gm1·Gm2 / (C1·C2)) / (2π),    Q = sqrt(C2 / C1), about 0.7 with equal Gm.

A native source follower drives the ADC's 1 pF sampling capacitor. A constant-gm bias (a beta multiplier on res_high_po) and a 6-bit exponential current DAC (I = I0·(42/41)^code, 2.44% a code) set Gm, so f0 follows 1/(R·C) and the code trims the remaining process spread. In test mode the input is isolated, a cross-coupled test pair makes the filter oscillate at f0, a squarer turns the oscillation into a clock, and the freq_counter logic counts it against the tester's 10 MHz clock, so a tester trims the part without an analog source.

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
| core | both stages, C1 and C2 (8 and 4 MIM units interleaved in one array with a dummy ring), the input transmission gates, the test pair, a 220 fF pad capacitor on v2 switched out in test mode, the kick and its delay; drawn in Magic |
| follower | native NMOS source follower with a degenerated, filtered sink |
| squarer | AC-coupled self-biased inverter chain, sized for a 50% duty cycle |
| freq_counter | synthesisable SystemVerilog: a 64-period gate on clk_ref, one synchroniser and counter on each clk_osc edge, count = edges in 6.4 us |

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V |
| vin | in | signal, DC-coupled, common mode 0.9 V ± 50 mV, from up to 1 kOhm |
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
| passband_gain | -3 to 1 dB | -1.791 | -1.668 | -2.029 | schematic | met |
| peaking | at most 0.5 dB | 0.1406 | 0.009852 | 0.3528 | schematic | met |
| peaking_mismatch | at most 0.5 dB | 0.2238, worst of 10 samples at tt |  |  | schematic | met |
| f0_untrimmed | none (MHz) | 19.97 | 16.06 | 24.58 | schematic | reported (stretch row) |
| f0_trimmed | 19.2 to 20.8 MHz | 20.54 to 21.33 | 19.1 to 20.14 | 23.43 to 24.57 | schematic | missed, open |
| f3db_trimmed | none (MHz) | 25.33 to 26.22 | 23.16 to 23.91 | 30.31 to 31.24 | schematic | reported (stretch row) |
| trim_code_spare | 2 to 61 | 40 | 50 | 34 | schematic | met (stretch row) |
| hd3 | at most -40 dBc | -83.76 | -68.79 | -72.95 | schematic | met |
| hd3_stretch | at most -46 dBc | -83.76 | -68.79 | -72.95 | schematic | met (stretch row) |
| follower_saturation | at least 0 mV | 184.9 | 272.5 | 74.03 | schematic | met |
| noise | at most 200 uVrms | 154.2 | 141 | 163.7 | schematic | met |
| power | at most 3 mW | 1.469 |  |  | schematic | met |
| stability | at most 10 % | 7.666 | 6.141 | 9.735 | schematic | met |
| startup_time | at most 5 us | 2.063 | 1.507 | 2.203 | schematic | met |
| startup_current | at least 2 uA | 5.905 | 3.957 | 8.461 | schematic | met |
| osc_start | at most 2 us | 0.4213 to 0.4721 | 0.6761 to 0.7099 | 0.3236 to 1.14 | schematic | met |
| osc_start_mismatch | at most 2 us | 1.031, worst of 5 samples at tt |  |  | schematic | met |
| osc_frequency | -2 to 2 % | -25.78 to 0.1639 | -10.9 to 1.265 | -48.21 to -2.171 | schematic | missed, open |
| model_agreement | -2 to 2 % | -0.06689 to -0.04042 | -0.0357 to -0.02687 | -0.104 to -0.06946 | schematic | met |
| dac_span_low | at least 30 % | 44.12 | 47.13 | 41.49 | schematic | met |
| dac_span_high | at least 30 % | 39.63 | 47.63 | 31.54 | schematic | met |
| dac_step | at most 2 % | 1.803 | 1.94 | 1.74 | schematic | met |
| dac_step_mismatch | at most 2 % | 1.961, worst of 10 samples at tt |  |  | schematic | met |
| counter_bench | at most 0 | 0 |  |  | configured | met |
| counter_reset | at most 0 | 0 |  |  | configured | met |
| flow_violations | at most 0 | 0 |  |  | configured | met |
| flow_slack_slow | at least 0 ns | 0.4109 |  |  | configured | met |
| flow_slack_fast | at least 0 ns | 0.124 |  |  | configured | met |
| osc_duty | 45 to 55 % | 46.47 to 49.21 | 52.04 to 54.48 | 45.8 to 49.35 | schematic | met |
| trim_prediction | -0.4 to 0.4 % | -5.78 | 0.6344 | -16.72 | schematic | missed, open |
| trim_reach_high | at least 20 MHz | 24.58, worst of 10 samples at slow |  |  | schematic | met |
| trim_reach_low | at most 20 MHz | 16.65, worst of 10 samples at fast |  |  | schematic | met |

Every figure in this table comes from one run, the CI run on commit ff9cafe: `HOME= .ci/run` in a clean clone on 2026-12-25, which ran `signoff run signoff/biquad.toml` (ending SIGNOFF OPEN) and `signoff run signoff/core.toml` (SIGNOFF PASS). The table was printed by `python3 tools/results_table.py` from that run's values. tt, slow and fast are the sign-off corners above. A range is given where a bench prints several readings (the osc bench at codes 20, 36 and 52, the trim's five readings over temperature and supply, the model against the transistors at codes 0, 36 and 63), and a mismatch row gives the worst of its fixed-seed samples at tt (10 samples; 5 for osc_start_mismatch).

The From column is what the sign-off reports for each row. It reads "schematic" for every analog row because the bias, DAC, follower and squarer have no layout; inside those runs the core is always its extracted netlist (build/core_extracted.spice, from `make layout`), as the sign-off's note on the run says. The rows model_agreement and dac_* are the Verilog-A model's figures, with its parameters taken at that corner from transistor runs. The counter and flow rows ("configured") are judged at one corner: the counter bench is logic in Icarus Verilog, and the flow reports its own slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) corners with a 5% derate. f0_typical is set at tt only; the other corners are trimmed in f0_trimmed. The noise row is an estimate from .noise integrated over 100 kHz to 40 MHz, since the kit's devices are silent in transient. The rows osc_duty, trim_prediction, trim_reach_high and trim_reach_low are the project's own, beside the specification's.

Three rows miss and stand on the open list (signoff/pending): f0_trimmed, osc_frequency and trim_prediction. All three come from one cause, the count in test mode, described under the trim below. Every other row is met at every corner.

Drift of f0 at the nominal code 36, from `signoff sim signoff/biquad.toml ac` with `--at` on the same commit (the target of the second cut was ±1.2% over temperature and ±0.3% over supply; both miss at fast and stand on the open list):

| Process | -40 C, 1.8 V | 85 C, 1.8 V | 1.71 V, 27 C | 1.89 V, 27 C | 1.71 V, corner's own temperature | 1.89 V, corner's own temperature |
|---|---|---|---|---|---|---|
| tt | +0.12% | -0.78% | -0.52% | +0.36% | -0.52% (27 C) | +0.36% (27 C) |
| ss, high R and C | -1.10% | -0.08% | -0.53% | +0.39% | -0.64% (-40 C) | +0.51% (-40 C) |
| ff, low R and C | +1.48% | -1.68% | -0.62% | +0.37% | -1.90% (85 C) | +0.60% (85 C) |

Each figure is against the same process at 27 C and 1.8 V (or at the corner's own temperature and 1.8 V in the last two columns). The reference current moves within ±0.03% over the supply at every corner, and its sigma over the ten tt mismatch samples is 2.09% (5.72 to 6.18 uA).

## Frequency response

![Gain from vin to vout at the nominal code (dashed) and at the trimmed code (solid) at tt, slow and fast](img/ac_response.png)

Gain from vin (behind 1 kOhm) to vout (1 pF) at the nominal code 36 at tt, slow and fast, and at the code that the trim below chooses for each process at the tester's 27 C and 1.8 V. Plotted by `python3 tools/plot_response.py` from the ac and trim runs of the CI run on commit ff9cafe.

## Harmonic distortion

HD2 and HD3 at vout for 100 mVpp at 5 MHz at the nominal code, from the hd3 runs of the CI run on commit ff9cafe: -52.9 dBc at tt (HD3 -83.8 dBc), -46.0 dBc at slow (HD3 -68.8 dBc), -56.4 dBc at fast (HD3 -72.9 dBc). The specification limits HD3 only (at most -40 dBc, and -46 dBc as a stretch row); HD2 is reported beside it, and no run has separated its sources. The corner-closing runs give both at the crossings and at the input common modes of 0.85 and 0.95 V.

## Trim procedure

The tester trims once, at 27 C and 1.8 V, with vin left at 0 V behind its source:

1. Set the code to 36. Hold rst_n low, then high. Raise test_en; 2.5 us later raise start on the 10 MHz clk_ref. Wait for done (64 clk_ref periods, 6.4 us, then two clk_ref periods) and read count. The oscillation frequency is count / (2 · 6.4 us), since both clk_osc edges are counted.
2. If that frequency is below the target, count again at code 52, otherwise at code 20.
3. Fit f0² = A + B·I(code) through the two points, with I(code) = (42/41)^code, the DAC's current table (the square-root law of gm in strong inversion).
4. Choose the code whose predicted f0 is nearest the target (20 MHz), lower test_en, and hold that code on the static pins.

The trim bench (benches/trim.tcl) runs exactly this with freq_counter acting in ngspice through d_cosim, and then reads f0 at the chosen code at 27 C and 1.8 V and at the four combinations of -40 and 85 C with 1.71 and 1.89 V, so the drift after trim is included.

![v2 and clk_out at the start of test mode at code 36 at tt, slow and fast](img/testmode_start.png)

The oscillation on v2 and clk_out after test_en rises at 0.5 us, at code 36, at tt, slow and fast. Plotted by `python3 tools/plot_testmode.py` from the osc runs of the CI run on commit ff9cafe.

### Accuracy after trim

f0 at the chosen code, read after the trim over temperature and supply, on the extracted core, from the trim runs of the CI run on commit ff9cafe. The limit is 19.2 to 20.8 MHz at every reading. The prediction error is the fit's predicted f0 at the chosen code against the -90 degree f0 at that code at 27 C and 1.8 V.

| Process | Counts (code 36, second code) | Code | Prediction error | 27 C, 1.8 V | -40 C, 1.71 V | -40 C, 1.89 V | 85 C, 1.71 V | 85 C, 1.89 V |
|---|---|---|---|---|---|---|---|---|
| tt | 235, 316 (52) | 40 | -5.78% | 21.11 MHz | 21.14 MHz | 21.33 MHz | 20.54 MHz | 20.99 MHz |
| ss, high R and C | 201, 264 (52) | 50 | +0.63% | 19.85 MHz | 19.87 MHz | 20.14 MHz | 19.10 MHz | 19.73 MHz |
| ff, low R and C | 272, 152 (20) | 34 | -16.72% | 24.19 MHz | 24.39 MHz | 24.57 MHz | 23.43 MHz | 23.96 MHz |

The trim misses today. The fit needs the two counts to sit at the -90 degree f0 of their codes, but the count runs below it by an amount that grows as the code falls and from slow to fast: at codes 20, 36 and 52 it reads -25.8, -8.1 and +0.2% from f0 at tt, -10.9, -1.7 and +1.3% at slow, and -48.2, -17.7 and -2.2% at fast (osc bench, same run). The test pair's negative conductance grows about as its current, the stage's Gm only as about I^0.6, so the oscillation grows until the stages compress, most at low codes and at fast. The fit's slope is then wrong: at the chosen code it predicts f0 5.8% (tt) and 16.7% (fast) below the -90 degree f0 there, so the part ends high. At slow, where the counts are close, the trimmed part stays within 19.10 to 20.14 MHz over temperature and supply. The three rows stand on the open list with the attempts recorded in the design failure notes on the test-to-normal gap, on the count on the extracted core and on amplitude control of the test pair.

### Trim on the model

The same procedure runs on the Verilog-A model's 64-code sweep for targets from 16 to 24 MHz at each corner (`make trim-sweep`, written to the trim on the model beside this datasheet). There a count stands for the model's -90 degree f0, rounded down to whole clk_out edges, so the count's own gap is left out and the fit law and the code step are seen alone. For the 20 MHz target the prediction is within -0.18% (tt), -0.39% (slow) and -0.25% (fast) of the model's f0 at the chosen code, and the chosen code is within 0.22, 0.52 and 0.09% of 20 MHz. Over all targets from 16 to 24 MHz the chosen code lands within 1.00% (tt), 1.25% (slow) and 0.95% (fast) of the target, about half of one code step, but the prediction itself misses the model's f0 by up to -0.54% at tt, -0.53% at slow and +1.04% at fast (fast at 16 MHz, six codes from the end), where the square-root law is furthest from the stage's gm. The sweep ran on the circuit of commit ff9cafe at each corner's own supply and temperature, not the tester's 27 C and 1.8 V.

## f0 against code

![f0 against the trim code from the Verilog-A model at tt, slow and fast, with the transistor points](img/f0_code.png)

f0 of the Verilog-A model (model/dhole_biquad.va) at every code at tt, slow and fast, with the transistors' f0 (the ac circuit, extracted core) at codes 0, 36 and 63. Plotted by `python3 tools/plot_model.py` from the model runs of the CI run on commit ff9cafe. The model's gm at each code is taken from the bias and DAC on transistors at all 64 codes and from the stage's gm per current measured at nine codes, at the corner's own supply and temperature.

| Corner | Code 0, model / transistors | Code 36 | Code 63 | Largest step | Span below and above code 36 |
|---|---|---|---|---|---|
| tt | 11.153 / 11.157 MHz (-0.04%) | 19.957 / 19.968 MHz (-0.06%) | 27.865 / 27.884 MHz (-0.07%) | 1.80% | 44.1%, 39.6% |
| slow | 8.487 / 8.490 MHz (-0.04%) | 16.053 / 16.059 MHz (-0.04%) | 23.700 / 23.706 MHz (-0.03%) | 1.94% | 47.1%, 47.6% |
| fast | 14.372 / 14.382 MHz (-0.07%) | 24.564 / 24.584 MHz (-0.08%) | 32.312 / 32.345 MHz (-0.10%) | 1.74% | 41.5%, 31.5% |

## Layout

![The drawn core: PMOS and NMOS rows around one routing channel, the C1 and C2 array below](img/core_layout.png)

The core is drawn by layout/core.tcl in Magic with the kit's device generators, and `make layout` writes build/core.gds and the extracted netlist that every filter bench simulates. It is about 772 um by 198 um (0.154 mm² in the sign-off's area figure) and holds both stages, the test pair, the input gates, the test-mode logic and delay, and the capacitor array. C1 (8 units) and C2 (4 units) are interleaved in one 2 by 6 array inside a ring of dummy units, and each stage's input pairs are split A B B A with a dummy finger at each end. v1 and v2 run on 3.6 um tracks, with a series resistance of 2.39 Ohm and 2.57 Ohm at the worst drain, from the script's geometry (extraction is C only). The bias, DAC, follower and squarer are not drawn yet; their wire loads are estimates in the schematic. `signoff run signoff/core.toml` on commit b4f60c9 (the layout and circuits of ff9cafe, with the core bench's bias current set to the DAC's 14.07 uA at code 36) found zero DRC errors in Magic's rules and the KLayout deck, an LVS match and 4.29 pF of extracted wiring capacitance, and the core alone at 14.07 uA of bias current gave f0 19.89 MHz at tt (extracted, limit 19.2 to 20.8 MHz; 19.81 MHz at the bench's former 13.97 uA in the CI run on ff9cafe). The image is rendered from build/core.gds by `klayout -zz -r tools/layout_png.py`.

![freq_counter placed and routed with OpenROAD on sky130hd](img/counter_layout.png)

freq_counter is placed and routed by flow/run.sh with OpenROAD-flow-scripts on sky130hd (`make flow`), and static timing is run at the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) corners with a 5% derate, clk_ref timed at 10 MHz and clk_osc at 50 MHz (the oscillation reaches about 30 MHz). In the CI run on commit ff9cafe the routed block had no DRC violation, and its worst slack was 0.411 ns at the slow corner and 0.124 ns at the fast one, both hold (setup slack 7.69 and 9.15 ns; recovery and removal on the resets are included). The counter's own bench (benches/counter, Icarus Verilog) ran 248 checks of count and done, over 10 to 30 MHz, duty cycles of 45 and 55%, a 16-step sweep of clk_osc's phase against clk_ref (totals of 254 and 255, odd ones among them), two counts in a row without rst_n, a dead clk_osc and a start raised during a count, with no failure, and its reset test found no unknown output.
