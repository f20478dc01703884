# dhole-biquad

dhole-biquad is a second-order 20 MHz Butterworth low-pass filter for SKY130 (sky130A). It is the anti-alias filter in front of the line-side ADC of a copper-Ethernet PHY. One linearised two-input OTA and two grounded MIM capacitors form the biquad, a native source follower drives the ADC's 1 pF sampling capacitor, and a constant-gm bias with a 6-bit exponential DAC trims f0. In test mode the filter becomes an oscillator at f0, a squarer turns it into a clock, and a SystemVerilog counter measures it against the tester's 10 MHz clock, so a tester trims the part without an analog source.

```
 vin ──[TG]──┬─ stage a ──► v1 (C1 4 pF) ──┐
 vcm ──[TG]──┘      ▲                       ├─ stage b ──► v2 (C2 2 pF) ──► follower ──► vout (ADC, 1 pF)
                    └──────── v2 ◄──────────┘     ▲                           │
                                       test pair (test_en)                    └─[45 fF]─ squarer ──► clk_out ──► freq_counter
 bias (beta multiplier on res_high_po) ──► dac (code[5:0], 42/41 per code) ──► ibias ──► stage a, stage b, test pair
```

## Results

The core is drawn and extracted, and every bench simulates its extracted netlist with the other blocks on their schematics. `signoff run signoff/core.toml` passes (zero DRC errors, LVS match, core f0 19.80 MHz at tt) on commit 9333dd0. The filter's rows are below. The figures come from `signoff run signoff/biquad.toml` on commit 3ec1eeb and, for hd3, osc and trim, from `signoff sim signoff/biquad.toml` of those benches at tt, slow and fast on commits 9333dd0 and b7f28bb, whose circuits are the same; the dhole-biquad datasheet under doc says why and gives the trim's readings.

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

Every normal-mode row is met at every corner. f0 after trim, the counted frequency and the trim's prediction miss and stand on the open list, signoff/pending, with the second cut's repair targets that are still missed. The Verilog-A model, the counter's own bench and its flow are not built yet and are on the same list.

## Using it

| Command | What it does |
|---|---|
| `make sim` | builds the netlists and the layout and runs the ac bench at the typical corner (f0, -3 dB frequency, peaking and gain at the nominal code) |
| `make test` | what CI runs: netlists, counter images, the core's layout and extraction, the measurement tests, then `signoff run` on signoff/biquad.toml and on signoff/core.toml |
| `make layout` | draws the core in Magic (build/core.gds) from layout/core.tcl, and extracts it for simulation (build/core_extracted.spice) |
| `make flow` | runs the counter through OpenROAD-flow-scripts on sky130hd (also a bench of the sign-off) and renders its layout image |
| `make corners` | the crossings of the specification's ranges, outside CI (about 15 minutes on 8 cores); writes doc/corners.md |

The project needs these tools on the PATH: ngspice with XSPICE and d_cosim, OpenVAF, xschem, Icarus Verilog (iverilog, vvp), Magic, Netgen, KLayout, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, tclsh, python3 with numpy and pytest, and `signoff`, the sign-off command, which judges every row of the specification. The kit is sky130A under `$PDK_ROOT`. `.ci/run` installs what a fresh machine lacks and calls `make test`.

Only a last line of SIGNOFF PASS from `signoff run` is a sign-off. SIGNOFF OPEN means that every failing item is on the open list, signoff/pending, which CI prints before it runs.

## Layout of the tree

| Path | Contents |
|---|---|
| xschem/blocks | one block a file, typed out to xschem/*.sch and *.sym by xschem/draw.tcl |
| layout | the Magic scripts that draw the core and extract it for simulation, and their notes |
| build | netlists from xschem in batch, the counter image (made, not committed) |
| rtl | freq_counter and its d_cosim wrapper |
| flow | the counter's OpenROAD-flow-scripts configuration, constraints and run script |
| benches | ngspice decks and the Tcl tester benches (osc, trim, reach) that signoff runs; benches/counter holds the counter's testbench and reset test, benches/blocks the block benches |
| meas | Python measurements on ngspice raw files (f0, peaking, -3 dB, HD3, noise contributions) |
| tests | tests of the measurements, with their cases in tests/cases |
| signoff | the specification's locked rows; biquad.toml (the filter, with our own rows and faults), circuit.toml (cells and benches, shared with corners.toml for the crossings), core.toml (the drawn core: DRC, LVS, extraction and its f0); the planted faults and the open list |
| doc | the datasheet and its plot, the design review table and the notes on design failures |
| tools | generators of the datasheet's results table and plot, run by hand after a signoff run (the plot needs matplotlib, which CI neither installs nor runs) |
