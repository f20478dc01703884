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

The core is drawn and extracted, and every filter bench simulates its extracted netlist with the other blocks on their schematics. f0 is the -90 degree point of v2 against the IP's own vin pin, with the benches' 1 kOhm source in place. The figures below all come from one run: `HOME= bash .ci/run` in a clean clone of commit cc8ece9 (2026-12-25), which ran `signoff run signoff/biquad.toml`, ending SIGNOFF OPEN, and `signoff run signoff/core.toml`, ending SIGNOFF PASS (zero DRC errors, LVS match, core f0 19.967 MHz at tt at the DAC's 14.07 uA). The table is printed by `python3 tools/results_table.py` from that run, and the dhole-biquad datasheet under doc comes from the same run. The From column is what the sign-off reports: "schematic" for the analog rows, since the bias, DAC, follower and squarer are not drawn, though the core inside them is extracted.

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

startup_time is the bias block's reference current within 2% of its final value, from the start of a 1 us supply ramp; the DAC's output and with it the filter settle later, which no row covers. The power row holds with vin inside its common-mode range: with vin at 0 V and test_en low, as before and after the tester's trim, the input replica device is off and the supply draws many times more (8.74 mA at tt from the power bench with vcm_in=0 on the circuits of commit f8e81b7; the datasheet's trim procedure gives all three corners).

Every normal-mode row, the model's rows, the DAC's, the counter's and the flow's are met at every corner. f0 after trim misses at tt and fast (slow now stays inside the limit), and the counted frequency and the trim's prediction miss at every corner, from one cause: the test-mode oscillation grows until the stages compress, so the count runs below f0 by an amount that follows the code and the corner. They stand on the open list, signoff/pending, with the third cut's test pair (built twice, not yet in the design), the repair targets that are still missed and the corner-closing cases that miss. Nothing of the specification stands there as not built. In that run unit tests reported 81 passed, `make test` took 1278 s and the whole .ci/run 1281 s (21 minutes) on 8 cores, with another simulation sharing the machine for part of it; the longest benches were osc (753 s) and trim (668 s). A second clean-clone run, on commit 6b62f97 (the same circuits, with the C1 and C2 units written as loops in the block list, and the docs), printed the same table to the last digit; there .ci/run took 1051 s (17.5 minutes) on an otherwise idle 8-core machine, with osc at 619 s and trim at 549 s.

## Using it

| Command | What it does |
|---|---|
| `make sim` | builds the netlists and the layout and runs the ac bench at the typical corner (f0, -3 dB frequency, peaking and gain at the nominal code) |
| `make test` | what CI runs: netlists, counter images, the core's layout and extraction, the measurement tests, then `signoff run` on signoff/biquad.toml and on signoff/core.toml |
| `make layout` | draws the core in Magic (build/core.gds) from layout/core.tcl, and extracts it for simulation (build/core_extracted.spice) |
| `make flow` | runs the counter through OpenROAD-flow-scripts on sky130hd (also a bench of the sign-off) and renders its layout image |
| `make corners` | the crossings of the specification's ranges, outside CI (about 15 minutes on 8 cores); writes doc/corners.md |
| `make gap` | the test mode without the counter at codes 20, 36 and 52 and the three corners, outside CI: the small-swing and settled frequencies and the settled swing against f0 at the vin pin; writes doc/gap.md |
| `make model` | compiles the Verilog-A model (model/dhole_biquad.va) with OpenVAF to build/dhole_biquad.osdi, which the model bench loads |
| `make trim-sweep` | runs the tester's two-count trim on the model for targets of 16 to 24 MHz at tt, slow and fast, outside CI; writes doc/trim_sweep.md |

The project needs these tools on the PATH: ngspice with XSPICE and d_cosim, OpenVAF, xschem, Icarus Verilog (iverilog, vvp), Magic, Netgen, KLayout, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, tclsh, python3 with numpy and pytest, and `signoff`, the sign-off command, which judges every row of the specification. The kit is sky130A under `$PDK_ROOT`. `.ci/run` installs what a fresh machine lacks and calls `make test`.

Only a last line of SIGNOFF PASS from `signoff run` is a sign-off. SIGNOFF OPEN means that every failing item is on the open list, signoff/pending, which CI prints before it runs.

## Layout of the tree

| Path | Contents |
|---|---|
| xschem/blocks | one block a file, typed out to xschem/*.sch and *.sym by xschem/draw.tcl |
| layout | the Magic scripts that draw the core and extract it for simulation, and their notes |
| build | netlists from xschem in batch, the counter images, the core's layout and extracted netlist, the model's OSDI file (made, not committed) |
| model | the Verilog-A model of the filter |
| rtl | freq_counter and its d_cosim wrapper |
| flow | the counter's OpenROAD-flow-scripts configuration, constraints and run script |
| benches | ngspice decks and the Tcl benches (osc, trim, reach, model, counter) that signoff runs; benches/counter holds the counter's testbench and reset test, benches/blocks the block benches |
| meas | Python measurements on ngspice raw files (f0 against the pin and the source, peaking, -3 dB, HD3, noise contributions, the test mode's small-swing and settled frequency) |
| tests | tests of the measurements, with their cases in tests/cases |
| signoff | the specification's locked rows; biquad.toml (the filter, with our own rows and faults), circuit.toml (cells and benches, shared with corners.toml for the crossings), core.toml (the drawn core: DRC, LVS, extraction and its f0); the planted faults and the open list |
| doc | the datasheet and its plots, the design review table, the corner-closing runs, the trim on the model and the notes on design failures |
| tools | generators of the datasheet's tables (results_table.py, datasheet_figures.py) and plots (plot_response.py, plot_testmode.py, plot_model.py, with figure.py for their shared arguments and saving, and layout_png.py), run by hand after a signoff run (the plots need matplotlib, which CI neither installs nor runs); corners.tcl, gap.tcl and trim_sweep.tcl, run by `make corners`, `make gap` and `make trim-sweep` |
