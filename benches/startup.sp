quacol start-up testbench
* ---------------------------------------------------------------------------
* startup.sp   Common mode and first valid code after the supply ramp
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Include
* ---------------------------------------------------------------------------
.include spice/quacol_column.spice
.include spice/quacol_sar.spice

* ---------------------------------------------------------------------------
* Options
* ---------------------------------------------------------------------------
.option method=trap klu

* ---------------------------------------------------------------------------
* Sources
* ---------------------------------------------------------------------------
.include column_sources.spice

* supply ramp from 0 V, 0 to 500 ns (benches/startup_post.py, RAMP_END_NS)
vsupply vdd 0 pwl(0 0 500n {vdd})

* reset released at 525 ns, first EVAL at 700 ns
vrstn rstn_source 0 pwl(0 0 525n 0 525.2n {vdd})
rrstn rstn_source rstn {rsource}

* every weight written to 1, rise and fall cells in turn, seven words
* from 510 ns and three in the reset phase of each of the first three
* frames (EVAL + 90 ns), so that the first valid frame finds them all
vwe we_source 0 pwl(0 0 505n 0 505.2n {vdd} 690n {vdd} 690.2n 0 785n 0 785.2n {vdd} 875n {vdd} 875.2n 0 985n 0 985.2n {vdd} 1075n {vdd} 1075.2n 0 1185n 0 1185.2n {vdd} 1275n {vdd} 1275.2n 0)
rwe we_source we {rsource}
vwd wd_source 0 {vdd}
rwd wd_source wd {rsource}
* one word at a time, 15 ns pulses
vwl0  wl0_source 0 pulse(0 {vdd} 515n 200p 200p 15n 1)
vwl1  wl1_source 0 pulse(0 {vdd} 565n 200p 200p 15n 1)
vwl2  wl2_source 0 pulse(0 {vdd} 615n 200p 200p 15n 1)
vwl3  wl3_source 0 pulse(0 {vdd} 665n 200p 200p 15n 1)
vwl4  wl4_source 0 pulse(0 {vdd} 820n 200p 200p 15n 1)
vwl5  wl5_source 0 pulse(0 {vdd} 995n 200p 200p 15n 1)
vwl6  wl6_source 0 pulse(0 {vdd} 1045n 200p 200p 15n 1)
vwl7  wl7_source 0 pulse(0 {vdd} 1220n 200p 200p 15n 1)
vwl8  wl8_source 0 pulse(0 {vdd} 540n 200p 200p 15n 1)
vwl9  wl9_source 0 pulse(0 {vdd} 590n 200p 200p 15n 1)
vwl10 wl10_source 0 pulse(0 {vdd} 640n 200p 200p 15n 1)
vwl11 wl11_source 0 pulse(0 {vdd} 795n 200p 200p 15n 1)
vwl12 wl12_source 0 pulse(0 {vdd} 845n 200p 200p 15n 1)
vwl13 wl13_source 0 pulse(0 {vdd} 1020n 200p 200p 15n 1)
vwl14 wl14_source 0 pulse(0 {vdd} 1195n 200p 200p 15n 1)
vwl15 wl15_source 0 pulse(0 {vdd} 1245n 200p 200p 15n 1)
rwl0  wl0_source wl0 {rsource}
rwl1  wl1_source wl1 {rsource}
rwl2  wl2_source wl2 {rsource}
rwl3  wl3_source wl3 {rsource}
rwl4  wl4_source wl4 {rsource}
rwl5  wl5_source wl5 {rsource}
rwl6  wl6_source wl6 {rsource}
rwl7  wl7_source wl7 {rsource}
rwl8  wl8_source wl8 {rsource}
rwl9  wl9_source wl9 {rsource}
rwl10 wl10_source wl10 {rsource}
rwl11 wl11_source wl11 {rsource}
rwl12 wl12_source wl12 {rsource}
rwl13 wl13_source wl13 {rsource}
rwl14 wl14_source wl14 {rsource}
rwl15 wl15_source wl15 {rsource}

* k = 12 from the third frame on, six rise and six fall cells
* (benches/startup_post.py, K)
vact_on act_on_source 0 {vdd}
ract_on act_on_source act_on {rsource}
vact_off act_off_source 0 0
ract_off act_off_source act_off {rsource}

* ---------------------------------------------------------------------------
* DUT
* ---------------------------------------------------------------------------
xcolumn vdd 0 vref vrefn ibias
+ act_on act_on act_on act_on act_on act_on act_off act_off act_on act_on act_on act_on act_on act_on act_off act_off
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wd we
+ rst eval smpt smp cmc clkc dp4 dp3 dp2 dp1 dp0 dn4 dn3 dn2 dn1 dn0 cmpp cmpn
+ quacol_column

* ---------------------------------------------------------------------------
* Measures
* ---------------------------------------------------------------------------
* The waveforms go to startup.dat for benches/startup_post.py.

.control
set num_threads=1
save v(xcolumn.outp) v(xcolumn.outn) v(clk) v(valid) v(code4) v(code3) v(code2) v(code1) v(code0) v(eval)
tran 0.5n 1750n 0 1n
linearize v(xcolumn.outp) v(xcolumn.outn) v(clk) v(valid) v(code4) v(code3) v(code2) v(code1) v(code0) v(eval)
wrdata startup.dat v(xcolumn.outp) v(xcolumn.outn) v(clk) v(valid) v(code4) v(code3) v(code2) v(code1) v(code0) v(eval)
.endc

.end
