quacol column testbench
* ---------------------------------------------------------------------------
* column.sp   Write, read back and transfer of the whole column
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Include
* ---------------------------------------------------------------------------
.include spice/quacol_column.spice
.include spice/quacol_sar.spice

* ---------------------------------------------------------------------------
* Options
* ---------------------------------------------------------------------------
* Device bypass skips the static cells between events and cuts the run by a
* third. It moves analog levels by up to about 0.1 %, so it is kept to the
* testbenches that read codes, never those that measure millivolts.
.option method=trap klu bypass=1

* ---------------------------------------------------------------------------
* Sources
* ---------------------------------------------------------------------------
.include column_sources.spice

vsupply vdd 0 {vdd}
* column supply current, apart from the logic's buffers
vcolumn vdd vdd_column 0

* reset, write port and activations from the plan of benches/column_plan.py
astimulus [rstn we wd wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14
+ wl15 act0 act1 act2 act3 act4 act5 act6 act7 act8 act9 act10 act11 act12
+ act13 act14 act15]
+ stimulus
.model stimulus d_source(input_file="$ROOT/build/bench/column.vec")
abridge [rstn we wd wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14
+ wl15 act0 act1 act2 act3 act4 act5 act6 act7 act8 act9 act10 act11 act12
+ act13 act14 act15]
+ [rstn_drive we_drive wd_drive wl0_drive wl1_drive wl2_drive wl3_drive wl4_drive
+ wl5_drive wl6_drive wl7_drive wl8_drive wl9_drive wl10_drive wl11_drive
+ wl12_drive wl13_drive wl14_drive wl15_drive act0_drive act1_drive act2_drive
+ act3_drive act4_drive act5_drive act6_drive act7_drive act8_drive act9_drive
+ act10_drive act11_drive act12_drive act13_drive act14_drive act15_drive]
+ bridge
.model bridge dac_bridge(out_low=0 out_high={vdd} t_rise=200p t_fall=200p)
rrstn   rstn_drive rstn {rsource}
rwe     we_drive we {rsource}
rwd     wd_drive wd {rsource}
rwl0    wl0_drive wl0 {rsource}
rwl1    wl1_drive wl1 {rsource}
rwl2    wl2_drive wl2 {rsource}
rwl3    wl3_drive wl3 {rsource}
rwl4    wl4_drive wl4 {rsource}
rwl5    wl5_drive wl5 {rsource}
rwl6    wl6_drive wl6 {rsource}
rwl7    wl7_drive wl7 {rsource}
rwl8    wl8_drive wl8 {rsource}
rwl9    wl9_drive wl9 {rsource}
rwl10   wl10_drive wl10 {rsource}
rwl11   wl11_drive wl11 {rsource}
rwl12   wl12_drive wl12 {rsource}
rwl13   wl13_drive wl13 {rsource}
rwl14   wl14_drive wl14 {rsource}
rwl15   wl15_drive wl15 {rsource}
ract0   act0_drive act0 {rsource}
ract1   act1_drive act1 {rsource}
ract2   act2_drive act2 {rsource}
ract3   act3_drive act3 {rsource}
ract4   act4_drive act4 {rsource}
ract5   act5_drive act5 {rsource}
ract6   act6_drive act6 {rsource}
ract7   act7_drive act7 {rsource}
ract8   act8_drive act8 {rsource}
ract9   act9_drive act9 {rsource}
ract10  act10_drive act10 {rsource}
ract11  act11_drive act11 {rsource}
ract12  act12_drive act12 {rsource}
ract13  act13_drive act13 {rsource}
ract14  act14_drive act14 {rsource}
ract15  act15_drive act15 {rsource}

* ---------------------------------------------------------------------------
* DUT
* ---------------------------------------------------------------------------
xcolumn vdd_column 0 vref vrefn ibias
+ act0 act1 act2 act3 act4 act5 act6 act7 act8 act9 act10 act11 act12 act13 act14 act15
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wd we
+ rst eval smpt smp cmc clkc dp4 dp3 dp2 dp1 dp0 dn4 dn3 dn2 dn1 dn0 cmpp cmpn
+ quacol_column

* ---------------------------------------------------------------------------
* Measures
* ---------------------------------------------------------------------------
* Power is taken over the transfer frames (2262.5 to 5862.5 ns), and the
* codes are left in column.dat for benches/column_post.py.

.control
set num_threads=1
save v(code4) v(code3) v(code2) v(code1) v(code0) v(valid) v(eval) i(vcolumn) i(vreference)
tran 1n 6000n

meas tran qcolumn integ i(vcolumn) from=2262.5n to=5862.5n
meas tran qreference integ i(vreference) from=2262.5n to=5862.5n
let power_mw = 1e3 * (qcolumn * @vsupply[dc] - qreference * @vreference[dc]) / 3600n
echo "power_mw = $&power_mw"

linearize v(code4) v(code3) v(code2) v(code1) v(code0) v(valid) v(eval)
wrdata column.dat v(code4) v(code3) v(code2) v(code1) v(code0) v(valid) v(eval)
.endc

.end
