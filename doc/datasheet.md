# dhole-biquad datasheet

Preliminary: every figure here comes from simulation of the schematic netlists with estimated wire loads, in ngspice with the sky130A models. The core is not drawn yet, so no figure is from an extracted layout, and the rows that the specification sets on the extracted core are judged on the schematic.

## Description

dhole-biquad is a second-order 20 MHz Butterworth low-pass filter for SKY130, the anti-alias filter in front of the line-side ADC of a copper-Ethernet PHY. One linearised two-input OTA (stages a and b) and two grounded MIM capacitors (C1 = 4 pF, C2 = 2 pF) form the biquad, with f0 = sqrt(Gm1·Gm2/(C1·C2))/(2π) and Q = sqrt(C2/C1). A native source follower drives the ADC's 1 pF sampling capacitor. A constant-gm bias and a 6-bit exponential current DAC (I = I0·1.025^code) set Gm, so f0 follows 1/(R·C) and the code trims the remaining spread. In test mode the filter oscillates at f0, a squarer makes a clock of it, and the freq_counter logic counts it against the tester's 10 MHz clock, so the part is trimmed without an analog source.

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

## Frequency response

![Gain from vin to vout at the nominal code (dashed) and at the trimmed code (solid) at tt, slow and fast](img/ac_response.png)

Gain from vin (behind 1 kOhm) to vout (1 pF) at the nominal code 36 and at the code that the trim below chooses, at tt (1.8 V, 27 C), slow (ss, 1.71 V, -40 C, high resistors and capacitors) and fast (ff, 1.89 V, 85 C, low resistors and capacitors). Plotted by `python3 tools/plot_response.py` from the ac and trim runs of `signoff run signoff/biquad.toml` on commit d436c5c (2026-12-25).

## Trim procedure

The tester trims at 27 C and 1.8 V with vin left at 0 V behind its source:

1. Set the code to 16. Hold rst_n low, then high. Raise test_en; 2.5 us later raise start on the 10 MHz clk_ref. Wait for done (64 clk_ref periods, 6.4 us) and read count. The oscillation frequency is count / (2 · 6.4 us), since both clock edges are counted.
2. Repeat at code 48.
3. Fit f0² = A + B·I(code) through the two points, with I(code) = 1.025^code, the DAC's current table.
4. Choose the code whose predicted f0 is nearest 20 MHz, lower test_en, and hold that code on the static pins.

The trim bench (benches/trim.tcl) runs exactly this with freq_counter acting in ngspice, and then reads f0 at the chosen code at the corner's own temperature and supply, so temperature and supply drift after trim are included.

## Electrical characteristics

| Row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| f0_typical | 19.2 to 20.8 MHz | 20.23 |  |  | met |
| passband_gain | -3 to 1 dB | -1.772 | -1.629 | -1.984 | met |
| peaking | at most 0.5 dB | 0.01939 | 0.009143 | 0.03311 | met |
| peaking_mismatch | at most 0.5 dB | 0.08437, worst of 10 samples |  |  | met |
| f0_untrimmed | none (MHz) | 20.23 | 15 | 25.91 | reported (stretch row) |
| f0_trimmed | 19.2 to 20.8 MHz | 20.49 | 19.19 | 22.09 | missed, open |
| f3db_trimmed | none (MHz) | 22.23 | 20.5 | 24.46 | reported (stretch row) |
| trim_code_spare | 2 to 61 | 37 | 52 | 22 | met (stretch row) |
| hd3 | at most -40 dBc | -75.67 | -75.47 | -71.33 | met |
| hd3_stretch | at most -46 dBc | -75.67 | -75.47 | -71.33 | met (stretch row) |
| follower_saturation | at least 0 mV | 177.3 | 235 | 103.6 | met |
| noise | at most 200 uVrms | 129.9 | 110 | 147.1 | met |
| power | at most 3 mW | 1.493 |  |  | met |
| stability | at most 10 % | 5.474 | 5.142 | 5.86 | met |
| startup_time | at most 5 us | 0.989 | 1.063 | 0.9282 | met |
| startup_current | at least 2 uA | 5.899 | 4.467 | 7.785 | met |
| osc_start | at most 2 us | 0.1726 | 0.2804 | 0.09265 | met |
| osc_start_mismatch | at most 2 us | 0.1814, worst of 5 samples |  |  | met |
| osc_frequency | -2 to 2 % | -1.125 | -6.783 | -1.084 | missed, open |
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

Figures from `signoff run signoff/biquad.toml` on commit d436c5c (2026-12-25), printed by `python3 tools/results_table.py` from that run's values. tt, slow and fast are the corners above; a mismatch row gives the worst of its fixed-seed samples at tt. Two rows miss and stand on the open list (signoff/pending): f0 after trim at slow and fast, and the counted frequency at slow. Their causes are in the design failure notes "f0 after the two-code trim misses at slow and fast" and "Same-density test pair does not limit the amplitude". Rows marked not built yet belong to the Verilog-A model, the counter's own bench and its OpenROAD flow. The noise row is an estimate from .noise, since ngspice's devices are silent in transient.
