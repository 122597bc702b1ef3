* ---------------------------------------------------------------------------
* ripple_frame.spice   Sources and timing of one ripple frame
* ---------------------------------------------------------------------------
* Shared by benches/ripple.sp and benches/ripple_sweep.sp. The column runs
* its reset and one evaluation frame from tframe, with the phases that the
* SAR control gives, and is then held at the MSB trial. One column
* (benches/ripple_case.spice) runs on its own rippled supply, and the decks
* run one transient a case, setting the case_ parameters with alterparam.

* ---------------------------------------------------------------------------
* Parameters
* ---------------------------------------------------------------------------
.param tclk=25n
.param tclk0=12.5n
.param rsource=50
.param ibias=10u
.param rbias=10meg
.param rsupply=1

* frame start after six CMFB refresh pulses, CMFB control near VBN
.param tframe=162.5n
.param vcmc_start={0.82*vref}

* falling edges of RST (end of the reset before the frame) and of SMPT
.param trst={tframe-12.5n}
.param tsmpt={tframe+75n}

* ripple on the supply, bounce on the ground
.param tripple={1/13e6}
.param ripple=180m
.param bounce=30m

* Case: activation levels (0 or 1, k = 8 case_acta + 8 case_actb), ripple
* edge at case_lead ns before the falling edge of SMPT (case_at 0) or RST
* (case_at 1), rising for case_polarity 1, supply ripple and ground bounce
* on (1) or off (0).
.param case_acta=0
.param case_actb=0
.param case_at=0
.param case_lead=0
.param case_polarity=1
.param case_ripple=0
.param case_bounce=0

* Start in [0, tripple/2) and first level of a square with an edge centred
* on t, rising for polarity 1. The square runs from time 0 with its right
* level, so the reset before the frame sees it too.
.func ripple_turns(t) {floor((t-0.5n)/(tripple/2))}
.func ripple_start(t) {t-0.5n-ripple_turns(t)*tripple/2}
.func ripple_sign(t, polarity) {polarity*(1-2*(ripple_turns(t)-2*floor(ripple_turns(t)/2)))}

* ---------------------------------------------------------------------------
* Sources
* ---------------------------------------------------------------------------
vsupply vdd 0 {vdd}

* references, returned to the bench ground
vreference vref_source 0 {vref}
rreference vref_source vref {rsource}
vreturn vrefn_source 0 0
rreturn vrefn_source vrefn {rsource}

* 40 MHz clock, rising edges at tclk0 + n tclk
vclock clk_source 0 pulse(0 {vdd} {tclk0-0.1n} 200p 200p {tclk/2-200p} {tclk})
rclock clk_source clk {rsource}

* Phases of one frame from tframe, RST launched on falling clock edges.
* EVAL rises at tframe here, 12.5 ns ahead of the SAR control, so the
* amplifier has 12.5 ns longer to settle before SMPT falls than in the column.
vrst rst_source 0 pwl(0 {vdd} {trst-0.1n} {vdd} {trst+0.1n} 0
+ {tframe+87.4n} 0 {tframe+87.6n} {vdd})
rrst rst_source rstin {rsource}
veval eval_source 0 pwl(0 0 {tframe-0.1n} 0 {tframe+0.1n} {vdd}
+ {tframe+87.4n} {vdd} {tframe+87.6n} 0)
reval eval_source evalin {rsource}
vsmpt smpt_source 0 pwl(0 0 {tframe+12.4n} 0 {tframe+12.6n} {vdd}
+ {tsmpt-0.1n} {vdd} {tsmpt+0.1n} 0)
rsmpt smpt_source smptin {rsource}
vsmp smp_source 0 pwl(0 0 {tframe+12.4n} 0 {tframe+12.6n} {vdd}
+ {tframe+87.4n} {vdd} {tframe+87.6n} 0)
rsmp smp_source smpin {rsource}

* activation levels of the case
vacta acta_source 0 {case_acta*vdd}
racta acta_source acta {rsource}
vactb actb_source 0 {case_actb*vdd}
ractb actb_source actb {rsource}

