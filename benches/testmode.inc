* Tester sequence in test mode with freq_counter acting: normal mode first, test_en at 0.5 us,
* start 2.5 us later on the 10 MHz reference, gate of 64 periods, 11 us in all.
* Icarus under d_cosim runs once a session, so a deck that includes this runs no other analysis.

.param t_en=0.5u

vten test_en 0 pwl(0 0 {t_en} 0 {t_en+1n} {vdd})
vref clk_ref_a 0 pulse(0 {vdd} 0 1n 1n 49n 100n)
vrst rst_n_a 0 pwl(0 0 0.2u 0 0.201u {vdd})
vstart start_a 0 pwl(0 0 {t_en+2.502u} 0 {t_en+2.503u} {vdd})

* counter in Icarus; bridge thresholds at 0.35 and 0.65 of the supply
aadc [clk_ref_a rst_n_a start_a clk_out] [clk_ref rst_n start clk_osc] bridge_in
.model bridge_in adc_bridge(in_low={0.35*vdd} in_high={0.65*vdd} rise_delay=10p fall_delay=10p)
acounter [clk_ref rst_n start clk_osc] [count9 count8 count7 count6 count5 count4 count3 count2 count1 count0 done] counter
.model counter d_cosim simulation="ivlng" sim_args=["$ROOT/build/freq_counter_cosim.vvp"] delay=100p
adac [count9 count8 count7 count6 count5 count4 count3 count2 count1 count0 done]
+ [count9_a count8_a count7_a count6_a count5_a count4_a count3_a count2_a count1_a count0_a done_a] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high=1 t_rise=100p t_fall=100p)

.control
save @m.xdut.xbias.xmref.msky130_fd_pr__pfet_01v8_lvt[id] v(xdut.v2) v(clk_out) v(test_en) v(vdd) v(done_a) v(count0_a) v(count1_a) v(count2_a) v(count3_a) v(count4_a) v(count5_a) v(count6_a) v(count7_a) v(count8_a) v(count9_a)
tran 0.25n 11u
meas tran iref_a find @m.xdut.xbias.xmref.msky130_fd_pr__pfet_01v8_lvt[id] at=0
let iref_ua = abs(iref_a) * 1e6
meas tran t_done when v(done_a)=0.5 rise=1
let done_us = t_done * 1e6
let count = 0
let bit = 1
foreach node count0_a count1_a count2_a count3_a count4_a count5_a count6_a count7_a count8_a count9_a
  meas tran level find v($node) at=10.95u
  let count = count + bit * (level gt 0.5)
  let bit = bit * 2
end
* clk_out's duty cycle over 20 settled periods
let half_supply = v(vdd)[0] / 2
meas tran t_first when v(clk_out)=$&half_supply rise=1 from=8u
meas tran t_last when v(clk_out)=$&half_supply rise=21 from=8u
let clk_high = v(clk_out) gt half_supply
meas tran high_time integ clk_high from=$&t_first to=$&t_last
let duty_pct = 100 * high_time / (t_last - t_first)
* one print a figure, since a print with one missing vector prints none
print iref_ua
print done_us
print count
print duty_pct
write $RAW v(xdut.v2) v(clk_out) v(test_en)
.endc
