quacol model column testbench
* ---------------------------------------------------------------------------
* column.sp   Whole column on the frames of the model comparison
* ---------------------------------------------------------------------------
* The weights start at 1 from .ic lines and the logic leaves reset at
* 100 ns, so the first EVAL rises at 275 ns. benches/model.py writes the
* activations of each frame into model_column.vec and reads the codes from
* model_column.dat.

* ---------------------------------------------------------------------------
* Include
* ---------------------------------------------------------------------------
.include spice/quacol_column.spice
.include spice/quacol_sar.spice

* ---------------------------------------------------------------------------
* Options
* ---------------------------------------------------------------------------
* Device bypass skips the static cells between events and cuts the run by a
* fifth. It moves analog levels by up to about 0.1 %, so it is kept to the
* testbenches that read codes, never those that measure millivolts.
.option method=trap klu bypass=1

* ---------------------------------------------------------------------------
* Parameters
* ---------------------------------------------------------------------------
.param vcmc_start={0.82*vref}

* ---------------------------------------------------------------------------
* Sources
* ---------------------------------------------------------------------------
.include ../column_sources.spice

vsupply vdd 0 {vdd}

* release on a falling clock edge
vrstn rstn_source 0 pwl(0 0 100n 0 100.2n {vdd})
rrstn rstn_source rstn {rsource}

* write port idle
vlow low_source 0 0
rlow low_source low {rsource}

* activations, one word a frame
astimulus [act0 act1 act2 act3 act4 act5 act6 act7 act8 act9 act10 act11 act12
+ act13 act14 act15] stimulus
.model stimulus d_source(input_file="model_column.vec")
abridge [act0 act1 act2 act3 act4 act5 act6 act7 act8 act9 act10 act11 act12
+ act13 act14 act15]
+ [act0_drive act1_drive act2_drive act3_drive act4_drive act5_drive act6_drive
+ act7_drive act8_drive act9_drive act10_drive act11_drive act12_drive
+ act13_drive act14_drive act15_drive] bridge
.model bridge dac_bridge(out_low=0 out_high={vdd} t_rise=200p t_fall=200p)
ract0   act0_drive  a0  {rsource}
ract1   act1_drive  a1  {rsource}
ract2   act2_drive  a2  {rsource}
ract3   act3_drive  a3  {rsource}
ract4   act4_drive  a4  {rsource}
ract5   act5_drive  a5  {rsource}
ract6   act6_drive  a6  {rsource}
ract7   act7_drive  a7  {rsource}
ract8   act8_drive  a8  {rsource}
ract9   act9_drive  a9  {rsource}
ract10  act10_drive a10 {rsource}
ract11  act11_drive a11 {rsource}
ract12  act12_drive a12 {rsource}
ract13  act13_drive a13 {rsource}
ract14  act14_drive a14 {rsource}
ract15  act15_drive a15 {rsource}

* ---------------------------------------------------------------------------
* DUT
* ---------------------------------------------------------------------------
xcolumn vdd 0 vref vrefn ibias
+ a0 a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12 a13 a14 a15
+ low low low low low low low low low low low low low low low low low low
+ rst eval smpt smp cmc clkc dp4 dp3 dp2 dp1 dp0 dn4 dn3 dn2 dn1 dn0 cmpp cmpn
+ quacol_column

.include ../column_start.spice

* ---------------------------------------------------------------------------
* Measures
* ---------------------------------------------------------------------------

.control
set num_threads=1
save v(code4) v(code3) v(code2) v(code1) v(code0) v(eval) v(smpt)
+ v(xcolumn.outp) v(xcolumn.outn)
tran 1n 3700n
let vod = v(xcolumn.outp) - v(xcolumn.outn)
linearize v(code4) v(code3) v(code2) v(code1) v(code0) v(eval) v(smpt) vod
wrdata model_column.dat v(code4) v(code3) v(code2) v(code1) v(code0) v(eval) v(smpt) vod
.endc

.end
