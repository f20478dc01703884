# Block benches ran without the sign-off's HSPICE-compatible behaviour

The block benches under benches/blocks were first run as plain ngspice decks. The sign-off runs its benches with `set ngbehavior=hsa`, and with it the kit's MOS models give about 5% more drain current at the same bias (nfet_01v8_lvt, W 4.9 L 0.5 nf 2, VGS 0.6 V, VDS 0.9 V: 12.67 uA without the flag, 13.37 uA with it, at tt). The whole circuit, sized on block benches, came out at f0 = 18.53 MHz at tt in the sign-off's ac run, against 19.81 MHz for the same deck without the flag.

Fix: benches/blocks/.spiceinit sets the same flag, so block benches and sign-off runs use one model behaviour, and the bias resistor Rset was retuned in the whole circuit (L 65.7 um to 58.9 um), which gives f0 = 20.01 MHz at tt in `signoff sim signoff/biquad.toml ac --corner tt`. Block figures quoted from runs before the fix are marked as such where they are kept.
