Design review
=============

The plan was read against the specification before any circuit was drawn, and the faults found are kept here with the run that covers each. The first two tables describe the first cut, and their figures come from ``signoff run signoff/biquad.toml`` on commit d436c5c (2026-12-25) unless another run is named. The second round, at the end, covers the second cut and names its own runs. The runs that close the corners (the crossings, codes 0, 16, 48 and 63 at slow and fast, the common-mode runs, the bias and DAC alone over supply and temperature) are made by ``make corners`` and kept in the corner-closing runs beside this review, failures included.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 25 20 20

   * - ID
     - Failing case
     - Fix
     - Test or run
     - Result on the first cut
   * - DR1
     - A standard NMOS in the input gate is below threshold at slow with a 0.9 V signal, so the gate's resistance moves the -90 degree point by about 10% and the count does not see it.
     - Both gates pair an NMOS with a pfet_01v8_lvt. The vin gate's NMOS is an nfet_01v8_lvt and the vcm gate's an nfet_01v8 (see the second reading, case 1, for why neither is native).
     - ac and osc at slow; ac and hd3 at slow with the input common mode at 0.85 and 0.95 V, switch overdrive printed.
     - ac at slow runs (f0 15.00 MHz untrimmed) and osc at slow counts. The common-mode runs and the printed overdrive are not run yet.
   * - DR2
     - With plain mirrors the stage gain is 15 to 25, so the -90 degree point sits 2 to 3.6% above the oscillation.
     - Cascodes on both sides of each stage output, pfet_01v8_lvt mirrors.
     - osc at every corner (osc_frequency); the ota_stage block bench printing stage gain and mirror pole.
     - Stage gain 168 at tt, 27 C (ota_stage block bench, ibias 13.8 uA). The diode-node pole is 1.63 GHz at tt, but the stage behaves as a single pole near 0.6 GHz because of the cascode source nodes (noted under design failures). osc_frequency -1.13% at tt, -1.08% at fast, -6.78% at slow (missed, open).
   * - DR3
     - Output and test-pair losses reach 16% of gm2 at codes 48 to 63 and 85 C, so code 48 at fast need not oscillate.
     - Cascoded outputs and a loss budget of 4% of gm2.
     - osc at codes 0, 16, 48 and 63 at slow and fast, printing the growth time; osc_start at every corner.
     - osc_start 0.17, 0.28 and 0.09 us (tt, slow, fast). The trim bench counts codes 16 and 48 at every process corner (27 C, 1.8 V) and both oscillate. The four-code runs at slow and fast are not run yet.
   * - DR4
     - A plain pair at a different density from the OTA does not follow it over code, so the count at code 16 may not start.
     - The plan took the same density as stage b's main pair. In simulation that pair did not limit the amplitude, so the pair now runs at a quarter of the density (noted under design failures).
     - As DR3, plus osc_start_mismatch (5 samples).
     - osc_start_mismatch met at tt (worst 0.18 us). The pair still follows the stage poorly over temperature and code, which is what osc_frequency at slow and the trim miss show.
   * - DR5
     - A mirror in the test pair's path adds 33 to 195 fF to C2 and lowers the oscillation by up to 4.9%.
     - The vcm-side drain feeds v2 directly and a cascoded PMOS supplies only DC.
     - osc at slow and fast.
     - Built as planned. Results as in DR2.
   * - DR6
     - A plain or two-segment DAC fails the 2% step at slow, code 0, where the pair is in moderate inversion.
     - Exponential DAC, six switched mirrors in cascade, planned at 1.025 per code. Built at 42/41 (1.0244) per code, every bit a whole-unit ratio, since 1.025 gave f0 steps of 2.0% at slow, -40 C and the lowest codes, where the stage is near weak inversion (design failure note on the f0 step at slow).
     - dac_step, dac_span_low, dac_span_high and dac_step_mismatch from the model sweep; the dac block bench over the codes.
     - Largest f0 step 1.80% at tt, 1.94% at slow and 1.74% at fast, and 1.96% over ten tt samples; span 44.1, 47.1 and 41.5% below code 36 and 39.6, 47.6 and 31.5% above it (model bench in the CI run on commit ff9cafe), all met. The dac block bench at tt gives current steps of 2.418 to 2.468% and a ratio of 4.563 from code 0 to 63 (same circuit).
   * - DR7
     - Counting one edge quantises by 1% or more at slow, and a 9 us run can end before done.
     - Both clk_osc edges are counted, start rises 2.5 us after test_en, the run lasts 11 us and fails without done, and the clk_osc-domain flops reset asynchronously.
     - osc at slow; the counter's reset test with clk_osc idle.
     - Built in freq_counter and the osc bench. osc at slow counts 179 at code 36 (14.0 MHz). The reset test is not built yet.
   * - DR8
     - adc_bridge's default thresholds never see a 1.8 V clock as high; a run that starts in test mode gets no kick; a failed operating point can leave the bias at zero.
     - Thresholds at 0.35 and 0.65 of vdd; every test-mode run starts in normal mode and raises test_en with a 1 ns edge; every bench prints iref after its operating point.
     - osc at slow (1.71 V), with the count compared with the analog edges of clk_out.
     - The bridges and sequence are in the benches and osc at slow counts. The comparison with the analog edges is not run yet.
   * - DR9
     - At fast the output noise reaches 204 uVrms against 200.
     - Budget at fast: core 175, follower 65, bias 30 uVrms.
     - noise at fast with contributions by block and device.
     - 147.1 uVrms at fast (core 135.2, DAC 38.1, follower 37.5, bias 11.6).
   * - DR10
     - The follower's sink carries the bias noise to vout, 130 uVrms at a ratio of 10.
     - The sink's gate is filtered at 12 kHz and the sink is degenerated by 0.2 V.
     - noise at fast, with contributions.
     - Follower 37.5 uVrms at fast, within its 30 uVrms sink share plus the follower's own noise.
   * - DR11
     - With standard PMOS mirrors an input device at a 1.0 V gate leaves saturation at slow.
     - pfet_01v8_lvt mirrors and tails sized for 0.1 V of saturation voltage at a 0.80 V gate.
     - hd3 and ac at slow with the input common mode at 0.85 and 0.95 V, printing the least VDS - VDSAT.
     - hd3 at slow with a 0.9 V common mode gives -75.5 dBc. The common-mode runs are not run yet.

Second reading of the plan
--------------------------

A second reading worked six more cases through the plan. Each held, and each is now covered as follows.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Case
     - What was done
     - Run and result now
   * - A tester has no analog source, so vin sits at 0 V. Test mode could then latch instead of oscillating, and an off native NMOS in the input gate conducts.
     - The vin gate's NMOS is an nfet_01v8_lvt, the test pair and the kick follow test_en after an RC delay of about 150 ns so the loop settles on vcm first, and every count run holds vin at 0 V behind 1 kOhm. Simulation also showed the vcm gate's native NMOS pulling vcm to 0 V in normal mode, so it became an nfet_01v8.
     - osc and trim count with vin at 0 V at every corner and all oscillate. The core block runs at slow gave the same frequency with vin open and at 0.9 V (before the model-behaviour fix noted under design failures).
   * - The trim bench retrimmed at each corner's temperature and supply, so a drifting part passed.
     - The trim bench counts at 27 C and 1.8 V for each process corner, keeps that code, and reads f0 at that code at 27 C and 1.8 V and at the four combinations of -40 and 85 C with 1.71 and 1.89 V (R2-6 of the second round).
     - First cut: f0_trimmed 20.49, 19.19 and 22.09 MHz (tt, slow, fast). Now: 20.87 to 21.75 MHz at tt, 19.68 to 20.75 MHz at slow and 23.21 to 24.36 MHz at fast over the five readings (CI run on commit cc8ece9, f0 at the vin pin), missed at tt and fast and open.
   * - Peaking and trimmed f0 are set on the extracted core, but the ac and trim benches take the schematic.
     - The core is not drawn yet. Once it is, ac and trim must take its extracted netlist and fail when it is missing or older than the layout.
     - Built: the core is drawn, and ac, trim and every other filter bench simulate its extracted netlist (build/core_extracted.spice, made by ``make layout``).
   * - Without a mirror in the test pair's path, the oscillation runs above the -90 degree point by about twice the mirror-pole error.
     - The gap was measured on the core and closed with a small capacitor on v2 that is switched out in test mode, sized by simulation.
     - osc_frequency as in DR2.
   * - Nothing said what clears count and done before a second count.
     - Each rising start clears done at once in the clk_ref domain and clears both edge counters before the gate opens.
     - Built in freq_counter. The counter bench counts twice in a row without rst_n, with clk_osc stopped low and then high between the counts, and all its checks pass (row counter_bench). The same bench found that a start raised during a count left the gate open, so the count ran on. A start outside idle now holds the gate low for two clk_ref periods before the new gate opens.
   * - One gate synchroniser makes every count even.
     - The raw gate is synchronised separately for each counter, on that counter's own edge.
     - Built in freq_counter. The counter bench sweeps clk_osc's phase against clk_ref at 19.87 MHz in 16 steps and sees an odd total (255), as it must (row counter_bench).

Open after the first cut
------------------------

The rows that miss are f0_trimmed at slow and fast and osc_frequency at slow. Their causes were measured with the ac deck's circuit at fixed codes under the trim run's corner headers, with only the temperature and supply edited (one ngspice run a point, not part of CI; figures in the design failure note on f0 after trim). At 27 C and 1.8 V the count at code 16 runs 4.6 to 6.4% below the -90 degree point at every process corner, while code 48 is within 0.4%: the oscillation is large against the stages' linear range at low current, so the fit's slope is too steep. f0 at a fixed code moves -3.3% at slow (1.8 to 1.71 V) and +1.5% at fast (1.8 to 1.89 V) over the supply range, 2.7 of the 3.3% at slow from the two OTA stages themselves, where the cascode generators move the mirror outputs' VSD against their diodes. f0 at a fixed code moves -0.65% at slow (to -40 C) and +2.2% at fast (to 85 C) from 27 C. The counted frequency at slow falls below the -90 degree point because the test pair is stronger when cold and the oscillation grows until the stages compress. The plan's budget for f0 after trim has no room for the drift, which it did not include.

Second round
------------

The second cut was read against the error budget for f0 after one trim, and seven faults were found between the parts. The fixes below are in the circuits, benches and layout. Figures come from the clean-clone CI run on commit ff9cafe (``HOME= .ci/run``, which ran ``signoff run`` on signoff/biquad.toml and signoff/core.toml), the second cut before the third round's repairs; the third round and the README give today's, with the core extracted and the other blocks as schematics, unless another run is named. Drift figures come from ``signoff sim signoff/biquad.toml ac`` with ``--at`` on the same commit, and the corner-closing runs from ``make corners`` on it. Block runs name their bench and commit. Each repair had at most three recorded attempts, which the notes under design failures keep.

.. list-table::
   :header-rows: 1
   :widths: 5 25 25 20 25

   * - ID
     - Failing case
     - Fix
     - Test or run
     - Result now
   * - R2-1
     - With one gate synchroniser for both clk_osc edges, every total is even and one count is a whole period (1.17% at 13.4 MHz). A duty cycle away from 50% also widens one edge's time.
     - One synchroniser for each edge counter, as freq_counter was built. The squarer's inverters are sized for a 50% duty cycle (Mp1 3 um, Mp2 0.6 um), since the self-biased first inverter settled at the mean of its own output.
     - The counter bench (benches/counter) with a sweep of clk_osc's phase against clk_ref in 16 steps at 19.87 MHz, in which odd totals must occur; the osc bench's duty_pct at codes 20, 36 and 52 at every corner (row osc_duty).
     - The counter bench's phase sweep gives totals of 254 and 255, odd ones among them, and all 248 of its checks pass (row counter_bench, 0 failures). clk_out's duty cycle is 46.5 to 49.2% at tt, 52.0 to 54.5% at slow and 45.8 to 49.4% at fast over the three codes, and 47.7 to 49.8% at code 36 over the five tt mismatch samples (osc), met. At code 63 at slow (corner-closing runs) it reads 55.16%, just outside, on the open list.
   * - R2-2
     - The delayed stage current lowers the -90 degree point and raises the oscillation by as much, so without the capacitor on v2 the count sits 2 to 3% high.
     - Cpad stays (220 fF, switched out in test mode), and the test pair's current now reaches v2 through a copy of stage b's output cascode (Msourcec), so its delay follows the stage's. The folded stage did not reach the 1.5 GHz effective pole (three attempts, design failure note on the stage delay).
     - ota_stage block bench (fp_effective); osc at codes 20, 36 and 52 at every corner (osc_frequency).
     - fp_effective 0.57 GHz at tt, 0.60 at ss and 0.54 at ff, 27 C (ota_stage block bench, stage of commit 92615a6, unchanged since), missed. osc_frequency at codes 20, 36 and 52 reads -25.8, -8.1 and +0.2% at tt, -10.9, -1.7 and +1.3% at slow and -48.2, -17.7 and -2.2% at fast, missed (open). The test pair's negative conductance grows about as its current and the stage's Gm as I^0.6, so the amplitude and the count's error follow the code and the corner (design failure notes on the test-to-normal gap, on the count on the extracted core and on amplitude control of the test pair).
   * - R2-3
     - Exact constant-gm tracking of res_high_po gives +2.9% at -40 C, and neither a PTAT share nor the bias device's inversion level cancels it.
     - Block runs separated the current from the stage's Gm. The folded stage's Gm at a fixed current moves +15.2% and -9.6% from 27 C to -40 and 85 C (ota_stage block bench, tt), so the constant-gm current has to fall further when cold. A VGS/R share is now taken out of the beta multiplier's PMOS diode (Mq, Mqo, Rctat). In the kit's ngspice model the res_high_po contact head has no temperature coefficient, so the head share only dilutes the body's and was not used.
     - ac at tt, slow and fast with ``--at temp=-40,27,85 --at vdd=1.8``; the trim's readback at -40 and 85 C.
     - f0 at code 36 against 27 C: +0.12% and -0.78% at tt, -1.10% and -0.08% at slow, +1.48% and -1.68% at fast (-40 and 85 C). tt and slow are within +-1.2%, fast is not (open).
   * - R2-4
     - At an inversion coefficient of 10 at code 0 the tail has no room at code 63 at slow, and a fit through codes 16 and 48 misses by 0.7 to 1.5% in moderate inversion.
     - The stage stays near an inversion coefficient of 1 at code 0 and 3 at code 36. The trim counts at the nominal code 36 and then at 20 or 52, on the side of 20 MHz that the first count shows. The DAC's steps follow the table that the fit uses, now 42/41 a code (every bit a whole-unit ratio within 0.02%).
     - hd3 at slow, code 63, input common mode 0.85 V, printing the tails' VDS - VDSAT (headroom bench, make corners); the trim bench's prediction_error_pct (row trim_prediction); the dac block bench; the trim on the model for targets of 16 to 24 MHz (make trim-sweep).
     - Tail margin 41 mV at slow, code 63, input common mode 0.85 V, against 0.1 V (headroom bench of the corner-closing runs), missed. DAC steps 2.418 to 2.468% against the table's 2.439%, ratio 4.563 from code 0 to 63 (dac block bench, tt, circuit of commit ff9cafe). The trim's prediction error at the chosen code is -5.78% at tt, +0.63% at slow and -16.72% at fast, missed (open), because the count at code 20 is far below the -90 degree point. On the model, where a count is the -90 degree f0 rounded down to whole edges, the same fit predicts f0 at the chosen code within -0.18% (tt), -0.39% (slow) and -0.25% (fast) for the 20 MHz target, but by up to -0.54% at tt for targets of 22 to 23.5 MHz, and up to -0.53% at slow and +1.04% at fast for other targets (trim on the model, ``make trim-sweep`` on the circuit of commit ff9cafe). For 20 MHz the fit law and the code step are therefore not what misses on the transistors; across the trim range the fit law alone is short of +-0.4%.
   * - R2-5
     - The reference's output copies to the DAC and the follower were plain PMOS, so iref moved 1.2% over the supply.
     - Every copy of the beta multiplier is cascoded like its diode, the DAC's cascode gates hold a fixed drop from their rail, and the stage's mirrors are cascoded on both sides with cascode gates a fixed VSD or VDS from their own rail.
     - Bias and DAC alone over 1.71 to 1.89 V and -40 to 85 C (make corners); ac with ``--at vdd=1.71,1.8,1.89``; the trim's readback at 1.71 and 1.89 V.
     - iref moves within +-0.03% over the supply at every corner (ac with ``--at vdd=1.71,1.8,1.89``). f0 at code 36 moves -0.52% and +0.36% at tt (27 C), -0.64% and +0.51% at slow (-40 C) and -1.90% and +0.60% at fast (85 C) from 1.8 V to 1.71 and 1.89 V, and at 27 C -0.53% and +0.39% at slow and -0.62% and +0.37% at fast, against +-0.3%, missed (open). The stages' own share is -0.38% at slow, 1.71 V (core gap deck with a fixed bias current, commit 92615a6), missed, and the rest comes from the bias and DAC through the stages. Over an input common mode of 0.85 to 0.95 V, f0 at code 36 at slow moves -0.11% and +0.15% from 0.9 V (corner-closing runs), within the +-0.2% target; tt and fast were not run with another common mode.
   * - R2-6
     - Extraction is C only, so series resistance on v1 and v2 is not simulated. 26 Ohm in series with C1 acts as a 1.5 GHz pole.
     - v1 and v2 run on 3.6 um wide tracks with 3 um stubs and straps. The layout script computes the resistance from its own geometry and the kit's sheet and via resistances.
     - ``make layout`` prints the estimate.
     - 2.39 Ohm on v1 and 2.57 Ohm on v2 at the worst drain, below 5 Ohm (layout notes, stage of commit 24a1720).
   * - R2-7
     - The plan gave the input network's shift of the -90 degree point as 1.4·ω·τ instead of 0.71·ω·τ.
     - Corrected in the plan.
     - None needed.
     - No change to the design.

Also measured for the second cut: sigma(iref) over the ten tt samples is 2.09% (5.72 to 6.18 uA, the ac bench's mismatch runs) against the 2% target (the subtracted temperature share raised it from 1.1%, design failure note on the bias temperature), and the trim's reach at slow and fast with ten samples each is judged by the rows trim_reach_high and trim_reach_low (f0 at code 61 at slow at least 24.58 MHz and f0 at code 2 at fast at most 16.65 MHz over the samples, both met).

The model, the counter and its flow
-----------------------------------

The rows on the Verilog-A model, the counter's own bench and its flow are judged in the same CI run. model_agreement is within -0.10% at every corner (codes 0, 36 and 63), the counter bench and the reset test find no failed check and no unknown output (rows counter_bench and counter_reset), and the counter routes on sky130hd with no DRC violation and a worst slack of 0.411 ns at the slow corner and 0.124 ns at the fast one, both hold (rows flow_violations, flow_slack_slow and flow_slack_fast). Four planted faults are caught: the beta multiplier's start-up device with its gate on the mirror gate in place of the sense node (startup_time), one C2 unit left unconnected in the core's script (the core's lvs), bit 3 of the DAC with 12 extra units in place of 10 (dac_step), and the falling-edge counter's synchroniser clocked on the rising edge (counter_bench).

Third round
-----------

The third cut was read against the counted-frequency budget, the test mode's start and its mode changes. Its test pair (amplitude loop, two-stage delay path and steering) was built once and run on the schematic core, missed its targets and is not in the design, so the core keeps the second cut's pair with its switched capacitor (design failure note on the third cut's test pair). The squarer, the replica device and the f0 reference at the vin pin are in. Figures come from the run that the README's results name unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 5 25 25 20 25

   * - ID
     - Failing case
     - Fix
     - Test or run
     - Result now
   * - R3-1
     - A fixed zero on C1 cannot follow the stage delay, since w0·τ1 is flat over code while w0·R·C1 is not, so the count would move about ±0.5% over codes 20 to 52.
     - No zero. The pair's vcm-side current passes through a copy of stage a's fold and then of stage b's output cascode, biased from the code's current, so τt follows τ1 + τ2.
     - A block run printing τ1, τ2 and τt at codes 0, 36 and 63 at tt, slow and fast; the gap table (``make gap``); osc_frequency.
     - Not in the design. The attempt gave τt against τ1 + τ2 of -2.2 to -3.9% at tt, +8.5 to +21.5% at slow and -3.9 to -28.8% at fast (codes 0, 36, 63), because three PMOS devices in series do not all stay saturated over the corners, and its settled count at tt sat 3.3 to 4.7% below the pin's -90 degree point for a reason not yet found. osc_frequency, with the second cut's pair, reads -21.0 to -2.9% at tt, -10.3 to -1.6% at slow and -37.1 to -5.2% at fast against f0 at the pin, missed (open). The second attempt found the terms behind the offset (vcm and the tail gate moving with v2, and the v1 to v2 coupling) and came within +-1% at tt and fast on the schematic core, but not at slow, nor on the extracted core.
   * - R3-2
     - A replica tail cannot hold the pair's conductance at a fixed multiple of gm2 over code and corner.
     - An amplitude loop sets the pair's tail for 40 mVpp at v2, and the pair's compression still limits each cycle.
     - The gap table's settled swing at codes 20, 36 and 52 and three corners; osc at codes 0, 16, 48 and 63 at slow and fast (make corners).
     - Not in the design. The attempt held 46 to 51 mVpp at tt but 63 to 108 mVpp at slow, and at fast it wound up during its hold and stopped code 20. With the second cut's pair the gap table (``make gap``, the test-mode gap beside this review) gives settled swings of 195 to 264 mVpp at tt, 94 to 160 mVpp at slow and 314 to 437 mVpp at fast (codes 52 to 20), and no small-swing figure, since the kick starts the oscillation above 20 mVpp.
   * - R3-3
     - The counted-frequency budget did not close at the plan's 8% excess.
     - Swing held at 40 mVpp, so compression costs about 0.35% at slow code 20.
     - osc_frequency at every corner; the gap table's compression column.
     - Not met, as R3-2. osc_frequency stays open.
   * - R3-4
     - A replica's offset swamps a band a few points wide, so a -1 sigma part need not oscillate.
     - No replica; the loop sets the tail.
     - osc_start_mismatch (5 samples at tt).
     - The second cut's pair starts every sample: osc_start_mismatch worst 0.485 us over the five tt samples, whose counts at code 36 run -7.1 to -13.0% from f0, met.
   * - R3-5
     - Stage a's offset sits across a weak-inversion pair in test mode and can leave a slow part without excess.
     - A starting tail with excess at every code, corner and sample, trimmed down by the loop.
     - osc_start_mismatch; osc at slow code 0 (make corners).
     - As R3-4 for the samples. Code 0 gives no count at slow or fast (corner-closing runs on commit 5d4b43a), on the open list.
   * - R3-6
     - τt left out the pair's own source node.
     - The delay run drives the pair's gate and reads its current into v2, so the source node is inside τt.
     - The delay block run.
     - Built for the attempt only, as R3-1.
   * - R3-7
     - A DC sink left on v2 in normal mode offsets stage b by about 85 mV.
     - The sink is steered with the current.
     - ac and hd3 at every corner.
     - Not in the design. The second cut's pair switches its tail, sink and source off together in normal mode, so no sink is left on v2.
   * - R3-8
     - Switching a gate shared with stage b's output cascode kicks it at each test_en edge.
     - The steering cascodes have gates of their own.
     - osc (start) at every corner.
     - Not in the design. The second cut's Msourcec still shares pcas with stage b; osc_start is met at every corner (0.14 to 0.91 us).
   * - R3-9
     - The squarer's skewed second inverter becomes an offset at small swing.
     - Two AC-coupled self-biased stages and a tracking third stage ahead of the output inverter; 32 mVpp at its input gives 49.2 to 49.9% at every corner on its block bench (design failure note on the squarer at the held swing).
     - osc_duty at every corner; the squarer block bench at 32 and 57 mVpp, 12 and 30 MHz.
     - osc_duty 49.1 to 49.4% at tt, 47.5 to 48.3% at slow and 48.5 to 49.7% at fast over codes 20, 36 and 52, met, at the second cut's swing of 93 to 436 mVpp. The small swing that the loop would hold is covered by the block bench only.
   * - R3-10
     - The power budget left out the test pair biased in both modes and its loop.
     - Budget of 2.7 mW with them.
     - power.
     - power 1.43 mW at tt, met. The second attempt's pair and loop drew about 0.2 mA at tt, over their 0.15 mA line in the budget.

Also repaired in this round, from reading and running the second cut: every cascode and cascode-gate generator of the stages, the DAC and the bias keeps at least 111 mV of VDS - VDSAT at slow and fast, codes 0 and 63, input common mode 0.85 V, except Mgs at slow, code 63 (34 mV; -35 mV at 0.95 V) and Mfoldy at fast, code 63, 0.95 V (25 mV), on the open list (headroom bench, design failure note on cascode headroom). The replica device's filter, which sat near 2 MHz rather than the 350 kHz its comment gave, is gone, and HD2 at slow was separated along the chain (design failure note on the replica filter). C1 and C2 are drawn from one MIM unit, and the stage tails stand either side of the diode they mirror.
