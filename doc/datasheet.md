# dhole-biquad datasheet

Preliminary: every figure here comes from simulation in ngspice with the sky130A models. The core (both OTA stages, C1, C2, the test pair and the switches) is simulated from its drawn layout, extracted with capacitance only. The bias, DAC, follower and squarer are simulated from their schematics with estimated wire loads. The Verilog-A model and its 64-code curves come later.

## Description

dhole-biquad is a second-order 20 MHz Butterworth low-pass filter for SKY130, the anti-alias filter in front of the line-side ADC of a copper-Ethernet PHY. One linearised two-input OTA (stages a and b, each a folded cascode) and two grounded MIM capacitors (C1 about 3.7 pF and C2 about 1.74 pF with their wiring) form the biquad, with f0 = sqrt(Gm1·Gm2/(C1·C2))/(2π) and Q = sqrt(C2/C1). A native source follower drives the ADC's 1 pF sampling capacitor. A constant-gm bias and a 6-bit exponential current DAC (I = I0·1.025^code) set Gm, so f0 follows 1/(R·C) and the code trims the remaining spread. In test mode the filter oscillates at f0, a squarer makes a clock of it, and the freq_counter logic counts it against the tester's 10 MHz clock, so the part is trimmed without an analog source.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V, -40 to 85 C |
| vin | in | signal, DC-coupled, common mode 0.9 V ± 50 mV, from up to 1 kOhm |
| vout | out | follower output into 1 pF, about 0.5 V below the filter's output node |
| code[5:0] | in | trim code, static CMOS levels; nominal code 36 |
| test_en | in | high: test mode (input isolated, test pair and squarer on, starting kick) |
| clk_out | out | squarer clock, CMOS levels, valid in test mode only; goes to freq_counter's clk_osc |

freq_counter: clk_ref (10 MHz tester clock), rst_n, start, clk_osc, count[9:0], done.

## Operating conditions

| Condition | Range |
|---|---|
| Supply | 1.71 to 1.89 V |
| Temperature | -40 to 85 C |
| Input common mode | 0.85 to 0.95 V |
| Source resistance | up to 1 kOhm |
| Load at vout | 1 pF (the ADC's sampling capacitor) |
| Trim | once, at 27 C and 1.8 V |

## Frequency response

![Gain from vin to vout at the nominal code (dashed) and at the trimmed code (solid) at tt, slow and fast](img/ac_response.png)

Gain from vin (behind 1 kOhm) to vout (1 pF) at the nominal code 36 at tt (1.8 V, 27 C), slow (ss, 1.71 V, -40 C, high resistors and capacitors) and fast (ff, 1.89 V, 85 C, low resistors and capacitors), and at the code that the trim below chooses for each process at the tester's 27 C and 1.8 V. Plotted by `python3 tools/plot_response.py` from the ac run of `signoff run signoff/biquad.toml` on commit 3ec1eeb and the trim run named below.

## Trim procedure

The tester trims once, at 27 C and 1.8 V, with vin left at 0 V behind its source:

1. Set the code to 36. Hold rst_n low, then high. Raise test_en; 2.5 us later raise start on the 10 MHz clk_ref. Wait for done (64 clk_ref periods, 6.4 us) and read count. The oscillation frequency is count / (2 · 6.4 us), since both clock edges are counted.
2. If that frequency is below 20 MHz, count again at code 52, otherwise at code 20.
3. Fit f0² = A + B·I(code) through the two points, with I(code) = 1.025^code, the DAC's current table.
4. Choose the code whose predicted f0 is nearest 20 MHz, lower test_en, and hold that code on the static pins.

For example, at the typical corner the counts are 236 at code 36 (18.44 MHz, below 20 MHz) and 318 at code 52 (24.84 MHz), and the fit picks code 40. The trim bench (benches/trim.tcl) runs exactly this with freq_counter acting in ngspice, and then reads f0 at the chosen code at 27 C and 1.8 V and at the four combinations of -40 and 85 C with 1.71 and 1.89 V, so drift after trim is included.

### Accuracy after trim

f0 at the chosen code, read after the trim over temperature and supply, on the extracted core (`signoff sim signoff/biquad.toml trim --corner tt,slow,fast --samples 0` on commit b7f28bb). The limit is 19.2 to 20.8 MHz at every reading.

| Process | Counts (code 36, second code) | Code | Prediction error | 27 C, 1.8 V | -40 C, 1.71 V | -40 C, 1.89 V | 85 C, 1.71 V | 85 C, 1.89 V |
|---|---|---|---|---|---|---|---|---|
| tt | 236, 318 (52) | 40 | -5.51% | 21.15 MHz | 21.17 MHz | 21.35 MHz | 20.56 MHz | 21.01 MHz |
| ss, high R and C | 200, 266 (52) | 50 | +0.94% | 19.92 MHz | 19.91 MHz | 20.18 MHz | 19.11 MHz | 19.78 MHz |
| ff, low R and C | 275, 155 (20) | 33 | -17.0% | 23.88 MHz | 24.04 MHz | 24.21 MHz | 23.20 MHz | 23.64 MHz |

The trim misses today. The counts at code 20 run 12 to 47% below the -90 degree point of the same code, while code 52 is within 1.4%, because the test pair's negative conductance is too strong against the stage at low currents and at the fast corner and the oscillation grows until the stages compress. A wrong slope from the two counts then lands the chosen code far from 20 MHz. At the slow corner, where the counts are close, the trimmed part stays within 19.11 to 20.18 MHz over temperature and supply. The rows stand on the open list.

## Electrical characteristics

| Row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| f0_typical | 19.2 to 20.8 MHz | 19.98 |  |  | met |
| passband_gain | -3 to 1 dB | -1.791 | -1.67 | -2.027 | met |
| peaking | at most 0.5 dB | 0.1418 | 0.009268 | 0.3717 | met |
| peaking_mismatch | at most 0.5 dB | 0.2712, worst of 10 samples at tt |  |  | met |
| f0_untrimmed | none (MHz) | 19.98 | 16.01 | 24.59 | reported (stretch row) |
| f0_trimmed | 19.2 to 20.8 MHz | 20.56 to 21.35 | 19.11 to 20.18 | 23.2 to 24.21 | missed, open |
| f3db_trimmed | none (MHz) | 25.39 to 26.26 | 23.16 to 23.91 | 30 to 30.94 | reported (stretch row) |
| trim_code_spare | 2 to 61 | 40 | 50 | 33 | met (stretch row) |
| hd3 | at most -40 dBc | -83.63 | -68.9 | -73.2 | met |
| hd3_stretch | at most -46 dBc | -83.63 | -68.9 | -73.2 | met (stretch row) |
| follower_saturation | at least 0 mV | 184.9 | 272.5 | 74.02 | met |
| noise | at most 200 uVrms | 154.2 | 142.4 | 163.1 | met |
| power | at most 3 mW | 1.469 |  |  | met |
| stability | at most 10 % | 7.677 | 6.135 | 9.902 | met |
| startup_time | at most 5 us | 2.035 | 1.83 | 2.193 | met |
| startup_current | at least 2 uA | 5.785 | 3.875 | 8.29 | met |
| osc_start | at most 2 us | 0.3995 to 0.4291 | 0.6706 to 0.7126 | 0.3034 to 0.4224 | met |
| osc_start_mismatch | at most 2 us | 0.4178, worst of 5 samples at tt |  |  | met |
| osc_frequency | -2 to 2 % | -26.35 to 0.2735 | -11.93 to 1.376 | -47.13 to -1.28 | missed, open |
| model_agreement | -2 to 2 % |  |  |  | not built yet |
| dac_span_low | at least 30 % |  |  |  | not built yet |
| dac_span_high | at least 30 % |  |  |  | not built yet |
| dac_step | at most 2 % |  |  |  | not built yet |
| dac_step_mismatch | at most 2 % |  |  |  | not built yet |
| counter_bench | at most 0 |  |  |  | not built yet |
| counter_reset | at most 0 |  |  |  | not built yet |
| flow_violations | at most 0 |  |  |  | not built yet |
| flow_slack_slow | at least 0 ns |  |  |  | not built yet |
| flow_slack_fast | at least 0 ns |  |  |  | not built yet |
| osc_duty | 45 to 55 % | 46.47 to 49.24 | 51.98 to 54.3 | 45.88 to 49.42 | met |
| trim_prediction | -0.4 to 0.4 % | -5.511 | 0.9378 | -17.02 | missed, open |
| trim_reach_high | at least 20 MHz | 24.17, worst of 10 samples at slow |  |  | met |
| trim_reach_low | at most 20 MHz | 15.73, worst of 10 samples at fast |  |  | met |

The figures come from `signoff run signoff/biquad.toml` on commit 3ec1eeb (ac, step, noise, power, startup and the trim's reach), and from `signoff sim signoff/biquad.toml` of single benches at tt, slow and fast for hd3 (commit 9333dd0), osc and trim (commit b7f28bb), since the full run on 3ec1eeb timed out on the osc and trim benches and still probed the stage tails by name in hd3. The circuits are the same in all three commits. They were assembled into one table by `python3 tools/results_table.py`. tt, slow and fast are the corners above, a range is given where a bench prints several readings (the osc bench at codes 20, 36 and 52, the trim's five readings), and a mismatch row gives the worst of its fixed-seed samples. Every figure is from the extracted core with the other blocks on their schematics. The noise row is an estimate from .noise, since ngspice's devices are silent in transient. Rows marked not built yet belong to the Verilog-A model, the counter's own bench and its OpenROAD flow. The rows osc_duty, trim_prediction, trim_reach_high and trim_reach_low are the project's own, beside the specification's.

HD2 at vout for the same 100 mVpp at 5 MHz is -52.9 dBc at tt, -46.0 dBc at slow and -56.3 dBc at fast (the same hd3 runs).

## Layout

![The drawn core: PMOS and NMOS rows around one routing channel, the C1 and C2 array below](img/core_layout.png)

The core is drawn by layout/core.tcl in Magic with the kit's device generators. It is about 772 um by 198 um and contains both stages, the test pair, the input gates, the test-mode logic and delay, and the capacitor array. C1 (8 units) and C2 (4 units) are interleaved in one 2 by 6 array inside a ring of dummy units, and each stage's input devices form common-centroid quads with dummy fingers. v1 and v2 run on 3.6 um tracks, with a series resistance of 2.39 Ohm and 2.57 Ohm at the worst drain, from the script's geometry. `signoff run signoff/core.toml` finds zero DRC errors in Magic's rules and the KLayout deck, an LVS match, and f0 of the core alone at 13.97 uA of bias current of 19.80 MHz at tt (extracted, limit 19.2 to 20.8 MHz), on commit 9333dd0.
