* follower block bench: DC level, sink margin, HD3, bandwidth and noise into the 1 pF sampler, tt corner

* corner (slow: ss, .temp -40, supply=1.71; fast: ff, .temp 85, supply=1.89)
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param supply=1.8 ibias=5u vin_dc=0.9

.include ../../build/follower.spice

* supply, bias and the v2 node as an ideal source
Vdd vdd 0 {supply}
Ib vdd ibias {ibias}
Vin in 0 dc {vin_dc} ac 1 sin({vin_dc} 50m 5e6)

* ADC sampling capacitor and wire
Cload out 0 1.05p

Xfol in out ibias vdd 0 follower

.control
set num_threads=1

* operating point
op
let vout_dc = v(out)
let level_shift = v(in) - v(out)
let idd_ua = -i(Vdd) * 1e6
let sink_ua = @m.xfol.xmsink.msky130_fd_pr__nfet_01v8[id] * 1e6
let sink_vdsat = @m.xfol.xmsink.msky130_fd_pr__nfet_01v8[vdsat]
let sink_margin = @m.xfol.xmsink.msky130_fd_pr__nfet_01v8[vds] - sink_vdsat
let sink_gate = v(xfol.ngate)
print vout_dc level_shift idd_ua sink_ua sink_vdsat sink_margin sink_gate

* small-signal gain and -3 dB bandwidth
ac dec 50 1e5 1e10
let gain = db(v(out))
meas ac gain_db find gain at=1e6
meas ac f3db when gain=gain_db-3 fall=1
let input_cap = abs(imag(i(Vin))) / (2*pi*frequency)
meas ac cin_20mhz find input_cap at=20e6
let cin_ff = cin_20mhz * 1e15
let bw_mhz = f3db / 1e6
print gain_db bw_mhz cin_ff

* bias filter corner, from ibias to the sink gate
alter Vin acmag=0
alter Ib acmag=1
ac dec 20 10 1e7
let filter = db(v(xfol.ngate)/v(ibias))
meas ac filter_corner when filter=-3 fall=1
let filter_khz = filter_corner / 1e3
print filter_khz

* output noise, 0.1 to 40 MHz, in held quiet by its source
noise v(out) Vin dec 50 1e5 40e6 1
let total_uvrms = onoise_total * 1e6
print total_uvrms
print onoise_total.m.xfol.xmfol.msky130_fd_pr__nfet_03v3_nvt.id onoise_total.m.xfol.xmfol.msky130_fd_pr__nfet_03v3_nvt.1overf
print onoise_total.m.xfol.xmsink.msky130_fd_pr__nfet_01v8.id onoise_total.m.xfol.xmsink.msky130_fd_pr__nfet_01v8.1overf
print onoise_total_r.xfol.xrsink_0.rbody onoise_total.m.xfol.xmdiode.msky130_fd_pr__nfet_01v8 onoise_total_r.xfol.xrfilter_0.rbody

* sink and its bias as one group, units of a kind being equal
let sink_power = onoise_total.m.xfol.xmsink.msky130_fd_pr__nfet_01v8^2 + onoise_total.m.xfol.xmdiode.msky130_fd_pr__nfet_01v8^2
let sink_power = sink_power + 10*(onoise_total_r.xfol.xrsink_0.rbody^2 + onoise_total_r.xfol.xrsink_0.rhead^2)
let sink_power = sink_power + 5*(onoise_total_r.xfol.xrdiode_0.rbody^2 + onoise_total_r.xfol.xrdiode_0.rhead^2)
let sink_power = sink_power + 4*(onoise_total_r.xfol.xrfilter_0.rbody^2 + onoise_total_r.xfol.xrfilter_0.rhead^2)
let sink_uvrms = sqrt(sink_power) * 1e6
print sink_uvrms

* HD3 at 100 mVpp, 5 MHz, four coherent periods after 0.6 us
save v(out) @m.xfol.xmsink.msky130_fd_pr__nfet_01v8[vds] @m.xfol.xmsink.msky130_fd_pr__nfet_01v8[vdsat]
tran 0.1n 1.4u 0.6u 0.1n
let margin = @m.xfol.xmsink.msky130_fd_pr__nfet_01v8[vds] - @m.xfol.xmsink.msky130_fd_pr__nfet_01v8[vdsat]
meas tran least_margin min margin
let margin_mv = least_margin * 1000
print margin_mv
fourier 5e6 v(out)
linearize v(out)
let last = length(time) - 2
let t = time[0,last]
let y = v(out)[0,last]
let w = 2*pi*5e6
let h1 = sqrt(mean(y*sin(w*t))^2 + mean(y*cos(w*t))^2)
let h3 = sqrt(mean(y*sin(3*w*t))^2 + mean(y*cos(3*w*t))^2)
let hd3_db = 20*log10(h3/h1)
let vout_mvpp = 4000*h1
print vout_mvpp hd3_db
.endc
.end
