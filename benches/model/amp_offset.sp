quacol model output offset testbench
* ---------------------------------------------------------------------------
* amp_offset.sp   Output offset of array and amplifier at k = 8
* ---------------------------------------------------------------------------
* The column runs one reset and one evaluation at k = 8 with the frame's
* phases from PWL sources, and stops once SMPT has fallen. The CDAC samples the
* outputs as it does in the column, and the comparator stays unclocked.

* ---------------------------------------------------------------------------
* Include
* ---------------------------------------------------------------------------
.include spice/quacol_column.spice

* ---------------------------------------------------------------------------
* Options
* ---------------------------------------------------------------------------
.option method=trap klu

* ---------------------------------------------------------------------------
* Parameters
* ---------------------------------------------------------------------------
.param tclk=25n
.param tclk0=12.5n
.param rsource=50
.param ibias=10u
.param rbias=10meg

* frame start (first EVAL edge) after six CMFB refresh pulses, and the
* CMFB control voltage at the start, near its settled level (VBN)
.param tframe=162.5n
.param vcmc_start={0.82*vref}

* ---------------------------------------------------------------------------
* Sources
* ---------------------------------------------------------------------------
vsupply vdd 0 {vdd}

* references and bias
vreference vref_source 0 {vref}
rreference vref_source vref {rsource}
vreturn vrefn_source 0 0
rreturn vrefn_source vrefn {rsource}
ibias vdd ibias {ibias}
rbias vdd ibias {rbias}

* 40 MHz clock, rising edges at tclk0 + n tclk
vclock clk_source 0 pulse(0 {vdd} {tclk0-0.1n} 200p 200p {tclk/2-200p} {tclk})
rclock clk_source clk {rsource}

* static levels: activations, write port, DAC bits, comparator clock
vhigh high_source 0 {vdd}
rhigh high_source high {rsource}
vlow low_source 0 0
rlow low_source low {rsource}

* Phases of one frame from tframe, RST launched on falling clock edges.
* EVAL rises at tframe here, 12.5 ns ahead of the SAR control, so the
* amplifier has 12.5 ns longer to settle before SMPT falls than in the column.
vrst rst_source 0 pwl(0 {vdd} {tframe-12.6n} {vdd} {tframe-12.4n} 0)
rrst rst_source rst {rsource}
veval eval_source 0 pwl(0 0 {tframe-0.1n} 0 {tframe+0.1n} {vdd})
reval eval_source eval {rsource}
vsmpt smpt_source 0 pwl(0 0 {tframe+12.4n} 0 {tframe+12.6n} {vdd}
+ {tframe+74.9n} {vdd} {tframe+75.1n} 0)
rsmpt smpt_source smpt {rsource}
vsmp smp_source 0 pwl(0 0 {tframe+12.4n} 0 {tframe+12.6n} {vdd})
rsmp smp_source smp {rsource}

* CMC is clk AND RST, as the logic makes it
xcmc clk rst 0 0 vdd vdd cmc sky130_fd_sc_hd__and2_4

* ---------------------------------------------------------------------------
* DUT
* ---------------------------------------------------------------------------
* k = 8: every weight 1, activations 0 to 3 (rise cells) and 8 to 11 (fall
* cells) high. The DAC holds the MSB trial.
xcolumn vdd 0 vref vrefn ibias
+ high high high high low low low low high high high high low low low low
+ low low low low low low low low low low low low low low low low low low
+ rst eval smpt smp cmc low high low low low low low high high high high cmpp cmpn
+ quacol_column

* wire load estimates of the comparator outputs
cwcmpp cmpp 0 5f
cwcmpn cmpn 0 5f

.include ../column_start.spice

* ---------------------------------------------------------------------------
* Measures
* ---------------------------------------------------------------------------
* The waves go to amp_offset.dat for benches/model_blocks.py.

.control
set num_threads=1
save v(xcolumn.outp) v(xcolumn.outn) v(rst) v(smpt)
tran 1n 245n
let vod = v(xcolumn.outp) - v(xcolumn.outn)
let vocm = (v(xcolumn.outp) + v(xcolumn.outn)) / 2
let rst_level = v(rst)
let smpt_level = v(smpt)
linearize vod vocm rst_level smpt_level
wrdata amp_offset.dat vod vocm rst_level smpt_level
.endc

.end
