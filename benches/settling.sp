quacol settling testbench
* ---------------------------------------------------------------------------
* settling.sp   Charge amplifier settling from a k = 0 to a k = 16 frame
* ---------------------------------------------------------------------------
* The weights start at 1 from .ic lines, and the logic leaves reset at
* 100 ns, so the first EVAL rises at 275 ns with k = 0. Every activation
* is high for the k = 16 frame at 475 ns, whose CDAC still holds the code
* of the k = 0 conversion when it rejoins the amplifier.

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
* Parameters
* ---------------------------------------------------------------------------
.param vcmc_start={0.82*vref}

* ---------------------------------------------------------------------------
* Sources
* ---------------------------------------------------------------------------
.include column_sources.spice

vsupply vdd 0 {vdd}

* release on a falling clock edge
vrstn rstn_source 0 pwl(0 0 100n 0 100.2n {vdd})
rrstn rstn_source rstn {rsource}

* write port idle
vlow low_source 0 0
rlow low_source low {rsource}

* activations high from 400 ns (benches/settling_post.py, ACT_HIGH_NS)
vact act_source 0 pwl(0 0 400n 0 400.2n {vdd})
ract act_source act {rsource}

* ---------------------------------------------------------------------------
* DUT
* ---------------------------------------------------------------------------
xcolumn vdd 0 vref vrefn ibias
+ act act act act act act act act act act act act act act act act
+ low low low low low low low low low low low low low low low low low low
+ rst eval smpt smp cmc clkc dp4 dp3 dp2 dp1 dp0 dn4 dn3 dn2 dn1 dn0 cmpp cmpn
+ quacol_column

.include column_start.spice

* ---------------------------------------------------------------------------
* Measures
* ---------------------------------------------------------------------------
* The waveforms go to settling.dat for benches/settling_post.py.

.control
set num_threads=1
save v(xcolumn.outp) v(xcolumn.outn) v(eval) v(smpt)
tran 0.1n 560n 0 1n
let vod = v(xcolumn.outp) - v(xcolumn.outn)
let eval_level = v(eval)
let smpt_level = v(smpt)
linearize vod eval_level smpt_level
wrdata settling.dat vod eval_level smpt_level
.endc

.end
