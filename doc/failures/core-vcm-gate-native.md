# The native NMOS of the vcm gate pulled vcm to 0 V in normal mode

The transmission gate that connects stage a's input to vcm in test mode had an nfet_03v3_nvt, as the plan gives for the input gates. In normal mode its gate is at 0 V, and with vin at 0 V (the tester's case, no analog source) its source is at 0 V too. A native device at VGS = 0 conducts, and the vcm divider (200 kOhm each side) could not hold against it: the operating point of the test-mode run had vcm at 0.02 V before test_en rose. The oscillator then started while vcm was still charging, and one of five mismatch samples at tt settled without oscillating (v2 held at 0.928 V, 0.0001 mVpp at 8 to 9 us), in `signoff sim signoff/biquad.toml osc --corner tt`.

Fix: vcm is static, so the gate's resistance does not matter. The NMOS is now a small nfet_01v8 (W 1, L 0.5), off at VGS = 0, and the pfet_01v8_lvt, with 0.9 V of VSG in test mode, passes vcm at every corner. The count runs keep vin at 0 V, so the osc and trim benches hold this case at every corner.
