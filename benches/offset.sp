quacol offset testbench
* ---------------------------------------------------------------------------
* offset.sp   In-situ offset of one mismatch sample at k = 8
* ---------------------------------------------------------------------------
* The column runs one frame at k = 8 and holds the MSB trial. Its own
* comparator is clocked by CLKC as in conversion, kickback included, and a
* search steps the top plates against each decision through two bench
* capacitors. benches/offset_post.py finds the trip level of the top-plate
* difference from its value before each CLKC edge and the decision after it.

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

* one-LSB DAC step and return after the sample, the first CLKC edge a
* cycle after the sample, and the end of the clock
.param tstep={tframe+95n}
.param treturn={tframe+105n}
.param tcompare={tframe+112.5n}
.param tclkstop={tframe+92.5n}
.param decisions=6
.param tstop={tcompare+decisions*tclk}

* Search on the top plates through two bench capacitors. The first step
* is about 16 mV at the plates, the last 2 mV, and the search reaches
* 30 mV either way. One warm-up decision comes first, because the
* comparator idles until tcompare and its set-reset latch starts in either
* state.
.param ccouple=5f
.param search_step=1.0
.param search_halvings=4
.param twarm={tclk}
.param csearch=1p
.param search_cm={vdd/2}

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

* 40 MHz clock, rising edges at tclk0 + n tclk. It stops low after the
* sample, which holds the CMFB refresh of the resetting amplifier. The
* amplifier is off the CDAC then, and its refresh would only cost time
* points.
vclock clk_pulse 0 pulse(0 {vdd} {tclk0-0.1n} 200p 200p {tclk/2-200p} {tclk})
bclock clk_source 0 v={v(clk_pulse)*(time < tclkstop)}
rclock clk_source clk {rsource}

* comparator clock from the MSB trial on, in phase with clk
vclockc clkc_source 0 pulse(0 {vdd} {tcompare-0.1n} 200p 200p {tclk/2-200p} {tclk})
rclockc clkc_source clkc {rsource}

* static levels: activations, write port, DAC bits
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

* MSB trial (D = 16) from the sample on, D = 17 for one cycle to read the
* attenuation, then D = 16 again for the comparisons
vdp0 dp0_source 0 pwl(0 0 {tstep-0.1n} 0 {tstep+0.1n} {vdd}
+ {treturn-0.1n} {vdd} {treturn+0.1n} 0)
rdp0 dp0_source dp0 {rsource}
vdn0 dn0_source 0 pwl(0 {vdd} {tstep-0.1n} {vdd} {tstep+0.1n} 0
+ {treturn-0.1n} 0 {treturn+0.1n} {vdd})
rdn0 dn0_source dn0 {rsource}

* Search. In a window of each low CLKC phase the search node steps by
* search_step, halved every cycle, in the direction of the decision. CMPP
* high means TOPN above TOPP, so TOPP is raised.
vwindow window 0 pulse(0 1 {tcompare+twarm+14.5n} 200p 200p 7.6n {tclk})
bsearch 0 search i={csearch*search_step/7.8n*v(window)
+ *pow(0.5, min(max(floor((time-tcompare-twarm-13.5n)/tclk), 0), search_halvings))
+ *(v(cmpp)-v(cmpn))/vdd}
csearch search 0 {csearch}
rsearch search 0 1g

* The two sides are linear controlled sources. Behavioural sources here
* cost five times the CPU at ss.
vsearchcm searchcm 0 {search_cm}
esearchp searchp_source searchcm search 0 0.5
rsearchp searchp_source searchp {rsource}
esearchn searchn_source searchcm search 0 -0.5
rsearchn searchn_source searchn {rsource}

* bench coupling onto the floating top plates, a few fF against their
* 350 fF, so the attenuation and common mode are read with them in place
ccouplep searchp xcolumn.topp {ccouple}
ccouplen searchn xcolumn.topn {ccouple}

* ---------------------------------------------------------------------------
* DUT
* ---------------------------------------------------------------------------
* k = 8: every weight 1, activations 0 to 3 (rise cells) and 8 to 11 (fall
* cells) high
xcolumn vdd 0 vref vrefn ibias
+ high high high high low low low low high high high high low low low low
+ low low low low low low low low low low low low low low low low low low
+ rst eval smpt smp cmc clkc high low low low dp0 low high high high dn0 cmpp cmpn
+ quacol_column

* wire load estimates of the comparator outputs
cwcmpp cmpp 0 5f
cwcmpn cmpn 0 5f

.include column_start.spice
.ic v(search)=0

* ---------------------------------------------------------------------------
* Measures
* ---------------------------------------------------------------------------
* The waves go to offset.dat for benches/offset_post.py. weights counts the
* latches that hold 1 at each time point.

.csparam tstop={tstop}

.control
set num_threads=1
save v(xcolumn.topp) v(xcolumn.topn) v(xcolumn.outp) v(xcolumn.outn) v(eval) v(clkc)
+ v(cmpp) v(cmpn)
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
tran 1n $&tstop

let vtop = v(xcolumn.topp) - v(xcolumn.topn)
let topcm = (v(xcolumn.topp) + v(xcolumn.topn)) / 2
let outcm = (v(xcolumn.outp) + v(xcolumn.outn)) / 2
let decision = v(cmpp) - v(cmpn)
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
wrdata offset.dat vtop topcm outcm v(eval) v(clkc) decision weights
.endc

.end
