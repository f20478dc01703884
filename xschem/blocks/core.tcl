block core "single-OTA biquad core"

pin vin in
pin vcm in
pin ibias in
pin test_en in
pin v2 out
pin vdd inout
pin vss inout

# bias
nfet Mdiode nfet_01v8_lvt {D rd G ibias S vss B vss} {W 23.3 L 0.5 nf 14} "reference for every tail, f0 20.0 MHz at tt"
nfet Mrep nfet_01v8_lvt {D ibias G vi S rd B vss} {W 4.66 L 0.5 nf 2} "denser than M1, its gate on vi so the diode tracks the tails at signal rate"

# stages
sub xa ota_stage {inp vi inn v2 out v1 nbias ibias pcas pcas_a ncas ncas_a vdd vdd vss vss} "stage a"
sub xb ota_stage {inp v1 inn v2 out v2 nbias ibias pcas pcas_b ncas ncas_b vdd vdd vss vss} "stage b"
sub xt test_pair {v2 v2 vcm vcm nbias ibias pcas pcas_b en dly en_b dly_b vdd vdd vss vss} "test pair"

# integrating capacitors
# one MIM unit for both, eighteen against six, since the stage delays raise Q above the ratio's
for {set unit 0} {$unit < 18} {incr unit} {
    mim C1_$unit {c0 v1 c1 vss} {W 9.42 L 9.42 MF 1} "C1 unit, sized with the wiring for 20 MHz at the vin pin"
}
for {set unit 0} {$unit < 6} {incr unit} {
    mim C2_$unit {c0 v2 c1 vss} {W 9.42 L 9.42 MF 1} "C2 unit, the same cell as C1's"
}
mim Cvcm_0 {c0 vcm c1 vss} {W 15 L 15 MF 1} "vcm decoupling, holds vi in test mode"
mim Cvcm_1 {c0 vcm c1 vss} {W 15 L 15 MF 1} "vcm decoupling, holds vi in test mode"
mim Cvcm_2 {c0 vcm c1 vss} {W 15 L 15 MF 1} "vcm decoupling, holds vi in test mode"
mim Cvcm_3 {c0 vcm c1 vss} {W 15 L 15 MF 1} "vcm decoupling, holds vi in test mode"

# input gates
nfet Mvin_n nfet_01v8_lvt {D vi G en_b S vin B vss} {W 4 L 0.15 nf 1} "off at VGS 0 with vin at 0 V, small since its gate is vdd"
pfet Mvin_p pfet_01v8_lvt {D vi G en S vin B vdd} {W 40 L 0.35 nf 8} "carries the gate, Ron holds over the supply"
nfet Mvcm_n nfet_01v8 {D vi G en S vcm B vss} {W 1 L 0.5 nf 1} "standard VT, off with vi at 0 V in normal mode"
pfet Mvcm_p pfet_01v8_lvt {D vi G en_b S vcm B vdd} {W 2 L 0.35 nf 1} "vcm is static, VSG 0.9 V passes it at slow"

# test mode control
inverter inv1 test_en en_b 2 1 "logic drive, PMOS twice the NMOS for a mid-supply trip point"
inverter inv2 en_b en 2 1 "logic drive, PMOS twice the NMOS for a mid-supply trip point"
rhp Rdelay {P en M rc B vss} {W 0.35 L 200} "settling delay with Cdelay"
mim Cdelay {c0 rc c1 vss} {W 20 L 20 MF 1} "150 ns with Rdelay"
inverter inv3 rc dly_b 1 0.5 "half size, a light load on the slow RC node"
inverter inv4 dly_b dly 2 1 "logic drive, PMOS twice the NMOS for a mid-supply trip point"
inverter inv5 dly_b kick 2 1 "drives Ckick, its edge makes the kick"
mim Ckick {c0 v1 c1 kick} {W 4.85 L 4.85 MF 1} "22 mV step on v1"
