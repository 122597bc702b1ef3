quacol offset testbench
* ---------------------------------------------------------------------------
* offset.sp   Differential offset of one mismatch sample at k = 8
* ---------------------------------------------------------------------------
* The column runs one frame at k = 8 and is held at the MSB trial, so the
* top-plate difference before the first comparison is the offset of the
* amplifier, its switches and the CDAC sampling. A second comparator, with
* its own mismatch draw, finds its trip point by a binary search of its
* differential input. benches/offset_post.py combines the two.

* ---------------------------------------------------------------------------
* Include
* ---------------------------------------------------------------------------
.include spice/quacol_column.spice

* ---------------------------------------------------------------------------
* Options
* ---------------------------------------------------------------------------
* The default reltol lets the latch of the comparator miss decisions of
* several mV, because large steps damp its regeneration.
.option method=gear reltol=2e-4 klu

* ---------------------------------------------------------------------------
* Parameters
* ---------------------------------------------------------------------------
* The kit's statistical models are wanted, one seed a run.
.param mc_mm_switch=1

.param tclk=25n
.param tclk0=12.5n
.param rsource=50
.param ibias=10u
.param rbias=10meg

* frame start (first EVAL edge) after six CMFB refresh pulses, and the
* CMFB control voltage at the start, near its settled level (VBN)
.param tframe=162.5n
.param vcmc_start={0.82*vref}

* Comparator search about the top-plate common mode of the MSB trial,
* VREF (1 - a/2) with the attenuation a near 0.85. The search reaches twice
* its first step either way. It waits two warm-up decisions, because the
* first decision after the operating point can fall either way.
.param comp_cm={0.575*vref}
.param search_step=32m
.param twarm={2*tclk}
.param csearch=1p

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
vrst rst_source 0 pwl(0 {vdd} {tframe-12.6n} {vdd} {tframe-12.4n} 0
+ {tframe+87.4n} 0 {tframe+87.6n} {vdd})
rrst rst_source rst {rsource}
veval eval_source 0 pwl(0 0 {tframe-0.1n} 0 {tframe+0.1n} {vdd}
+ {tframe+87.4n} {vdd} {tframe+87.6n} 0)
reval eval_source eval {rsource}
vsmpt smpt_source 0 pwl(0 0 {tframe+12.4n} 0 {tframe+12.6n} {vdd}
+ {tframe+74.9n} {vdd} {tframe+75.1n} 0)
rsmpt smpt_source smpt {rsource}
vsmp smp_source 0 pwl(0 0 {tframe+12.4n} 0 {tframe+12.6n} {vdd}
+ {tframe+87.4n} {vdd} {tframe+87.6n} 0)
rsmp smp_source smp {rsource}

* CMC is clk AND RST, as the logic makes it
xcmc clk rst 0 0 vdd vdd cmc sky130_fd_sc_hd__and2_4

* MSB trial (D = 16) from the sample on, then D = 17 at the second bit update
vdp0 dp0_source 0 pwl(0 0 {tframe+112.4n} 0 {tframe+112.6n} {vdd})
rdp0 dp0_source dp0 {rsource}
vdn0 dn0_source 0 pwl(0 {vdd} {tframe+112.4n} {vdd} {tframe+112.6n} 0)
rdn0 dn0_source dn0 {rsource}

* Comparator search. After each decision the search node steps against
* it, by search_step halved every cycle, in a window of the low clock phase.
vwindow window 0 pulse(0 1 {tclk0+twarm+14.5n} 200p 200p 7.6n {tclk})
bsearch 0 search i={-csearch*search_step/7.8n*v(window)
+ *pow(0.5, floor((time-tclk0-twarm-13.5n)/tclk))*(v(search_outp)-v(search_outn))/vdd}
csearch search 0 {csearch}
bsearchp searchp_source 0 v={comp_cm+v(search)/2}
rsearchp searchp_source searchp {rsource}
bsearchn searchn_source 0 v={comp_cm-v(search)/2}
rsearchn searchn_source searchn {rsource}

* ---------------------------------------------------------------------------
* DUT
* ---------------------------------------------------------------------------
* k = 8: every weight 1, activations 0 to 3 (rise cells) and 8 to 11 (fall
* cells) high. The column comparator stays unclocked to keep its kickback
* off the top plates.
xcolumn vdd 0 vref vrefn ibias
+ high high high high low low low low high high high high low low low low
+ low low low low low low low low low low low low low low low low low low
+ rst eval smpt smp cmc low high low low low dp0 low high high high dn0 cmpp cmpn
+ quacol_column

* the searched comparator, inputs wired as TOPN and TOPP are in the column
xcompare vdd 0 searchp searchn clk search_outp search_outn quacol_comp

* wire load estimates of the comparator outputs
cwcmpp cmpp 0 5f
cwcmpn cmpn 0 5f
cwsearchp search_outp 0 5f
cwsearchn search_outn 0 5f

.include column_start.spice
.ic v(search)=0

* ---------------------------------------------------------------------------
* Measures
* ---------------------------------------------------------------------------
* The waves go to offset.dat for benches/offset_post.py. weights counts the
* latches that hold 1 at each time point.

.control
set num_threads=1
save v(xcolumn.topp) v(xcolumn.topn) v(xcolumn.outp) v(xcolumn.outn) v(eval) v(clk)
+ v(search) v(search_outp) v(search_outn)
+ v(xcolumn.xarray.xcell0.q) v(xcolumn.xarray.xcell0.qb)
+ v(xcolumn.xarray.xcell1.q) v(xcolumn.xarray.xcell1.qb)
+ v(xcolumn.xarray.xcell2.q) v(xcolumn.xarray.xcell2.qb)
+ v(xcolumn.xarray.xcell3.q) v(xcolumn.xarray.xcell3.qb)
+ v(xcolumn.xarray.xcell4.q) v(xcolumn.xarray.xcell4.qb)
+ v(xcolumn.xarray.xcell5.q) v(xcolumn.xarray.xcell5.qb)
+ v(xcolumn.xarray.xcell6.q) v(xcolumn.xarray.xcell6.qb)
+ v(xcolumn.xarray.xcell7.q) v(xcolumn.xarray.xcell7.qb)
+ v(xcolumn.xarray.xcell8.q) v(xcolumn.xarray.xcell8.qb)
+ v(xcolumn.xarray.xcell9.q) v(xcolumn.xarray.xcell9.qb)
+ v(xcolumn.xarray.xcell10.q) v(xcolumn.xarray.xcell10.qb)
+ v(xcolumn.xarray.xcell11.q) v(xcolumn.xarray.xcell11.qb)
+ v(xcolumn.xarray.xcell12.q) v(xcolumn.xarray.xcell12.qb)
+ v(xcolumn.xarray.xcell13.q) v(xcolumn.xarray.xcell13.qb)
+ v(xcolumn.xarray.xcell14.q) v(xcolumn.xarray.xcell14.qb)
+ v(xcolumn.xarray.xcell15.q) v(xcolumn.xarray.xcell15.qb)
tran 1n 290n

let vtop = v(xcolumn.topp) - v(xcolumn.topn)
let outcm = (v(xcolumn.outp) + v(xcolumn.outn)) / 2
let decision = v(search_outp) - v(search_outn)
let weights = (v(xcolumn.xarray.xcell0.q) gt v(xcolumn.xarray.xcell0.qb))
let weights = weights + (v(xcolumn.xarray.xcell1.q) gt v(xcolumn.xarray.xcell1.qb))
let weights = weights + (v(xcolumn.xarray.xcell2.q) gt v(xcolumn.xarray.xcell2.qb))
let weights = weights + (v(xcolumn.xarray.xcell3.q) gt v(xcolumn.xarray.xcell3.qb))
let weights = weights + (v(xcolumn.xarray.xcell4.q) gt v(xcolumn.xarray.xcell4.qb))
let weights = weights + (v(xcolumn.xarray.xcell5.q) gt v(xcolumn.xarray.xcell5.qb))
let weights = weights + (v(xcolumn.xarray.xcell6.q) gt v(xcolumn.xarray.xcell6.qb))
let weights = weights + (v(xcolumn.xarray.xcell7.q) gt v(xcolumn.xarray.xcell7.qb))
let weights = weights + (v(xcolumn.xarray.xcell8.q) gt v(xcolumn.xarray.xcell8.qb))
let weights = weights + (v(xcolumn.xarray.xcell9.q) gt v(xcolumn.xarray.xcell9.qb))
let weights = weights + (v(xcolumn.xarray.xcell10.q) gt v(xcolumn.xarray.xcell10.qb))
let weights = weights + (v(xcolumn.xarray.xcell11.q) gt v(xcolumn.xarray.xcell11.qb))
let weights = weights + (v(xcolumn.xarray.xcell12.q) gt v(xcolumn.xarray.xcell12.qb))
let weights = weights + (v(xcolumn.xarray.xcell13.q) gt v(xcolumn.xarray.xcell13.qb))
let weights = weights + (v(xcolumn.xarray.xcell14.q) gt v(xcolumn.xarray.xcell14.qb))
let weights = weights + (v(xcolumn.xarray.xcell15.q) gt v(xcolumn.xarray.xcell15.qb))
wrdata offset.dat vtop outcm v(eval) v(clk) v(search) decision weights
.endc

.end
