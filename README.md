# dhole-biquad

dhole-biquad is a second-order 20 MHz Butterworth low-pass filter for SKY130 (sky130A). It is the anti-alias filter in front of the line-side ADC of a copper-Ethernet PHY. One linearised two-input OTA and two grounded MIM capacitors form the biquad, a native source follower drives the ADC's 1 pF sampling capacitor, and a constant-gm bias with a 6-bit exponential DAC trims f0. In test mode the filter becomes an oscillator at f0, a squarer turns it into a clock, and a SystemVerilog counter measures it against the tester's 10 MHz clock, so a tester trims the part without an analog source.

```
 vin ──[TG]──┬─ stage a ──► v1 (C1 4 pF) ──┐
 vcm ──[TG]──┘      ▲                       ├─ stage b ──► v2 (C2 2 pF) ──► follower ──► vout (ADC, 1 pF)
                    └──────── v2 ◄──────────┘     ▲                           │
                                       test pair (test_en)                    └─[45 fF]─ squarer ──► clk_out ──► freq_counter
 bias (beta multiplier on res_high_po) ──► dac (code[5:0], 1.025 per code) ──► ibias ──► stage a, stage b, test pair
```

## Results

The dhole-biquad datasheet, under doc, holds the figures of every row at tt, slow and fast, the frequency response and the trim procedure. In `signoff run signoff/biquad.toml` on commit d436c5c (2026-12-25), on the schematic: f0 at the nominal code is 20.23 MHz at tt (19.2 to 20.8), and every transistor row is met at every corner except f0 after trim at slow (19.19 MHz) and fast (22.09 MHz) and the counted frequency at slow (-6.78%), which stand on the open list, signoff/pending. The Verilog-A model, the counter's own bench and its flow are not built yet and are on the same list.

## Using it

Two commands cover the daily work:

| Command | What it does |
|---|---|
| `make sim` | builds the netlists and the layout and runs the ac bench at the typical corner (f0, -3 dB frequency, peaking and gain at the nominal code) |
| `make test` | what CI runs: netlists, counter image, the core's layout, the measurement tests, then `signoff run` on signoff/biquad.toml and on signoff/core.toml |
| `make layout` | draws the core in Magic (build/core.gds) from layout/core.tcl |
| `make corners` | the crossings of the specification's ranges, outside CI (tens of minutes); writes doc/corners.md |

The project needs these tools on the PATH: ngspice with XSPICE and d_cosim, xschem, Icarus Verilog (iverilog, vvp), Magic, Netgen, KLayout, tclsh, python3 with numpy and pytest, and `signoff`, the sign-off command, which judges every row of the specification. The kit is sky130A under `$PDK_ROOT`. `.ci/run` installs what a fresh machine lacks and calls `make test`.

Only a last line of SIGNOFF PASS from `signoff run` is a sign-off. SIGNOFF OPEN means that every failing item is on the open list, signoff/pending, which CI prints before it runs.

## Layout of the tree

| Path | Contents |
|---|---|
| xschem/blocks | one block a file, typed out to xschem/*.sch and *.sym by xschem/draw.tcl |
| layout | the Magic script that draws the core, and its notes |
| build | netlists from xschem in batch, the counter image (made, not committed) |
| rtl | freq_counter and its d_cosim wrapper |
| benches | ngspice decks and the Tcl tester benches (osc, trim) that signoff runs; benches/blocks holds the block benches |
| meas | Python measurements on ngspice raw files (f0, peaking, -3 dB, HD3, noise contributions) |
| tests | tests of the measurements, with their cases in tests/cases |
| signoff | the specification's locked rows; biquad.toml (the filter, with our own rows and faults), circuit.toml (cells and benches, shared with corners.toml for the crossings), core.toml (the drawn core: DRC, LVS, extraction and its f0); the planted faults and the open list |
| doc | the datasheet and its plot, the design review table and the notes on design failures |
| tools | generators of the datasheet's results table and plot, run by hand after a signoff run (the plot needs matplotlib, which CI neither installs nor runs) |
