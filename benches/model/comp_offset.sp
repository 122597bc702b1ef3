quacol model comparator testbench
* ---------------------------------------------------------------------------
* comp_offset.sp   Comparator trip points on a slow ramp
* ---------------------------------------------------------------------------
* The differential input ramps from -vramp to +vramp over 80 clock cycles
* and back, 0.25 mV a decision, about the top-plate common mode of the MSB
* trial, VREF (1 - a/2) with the attenuation a near 0.85. The ramp starts
* after two warm-up decisions, because the first decision after the
* operating point can fall either way.

* ---------------------------------------------------------------------------
* Options
* ---------------------------------------------------------------------------
* The default reltol lets the latch miss decisions of several mV, because
* large steps damp its regeneration.
.option method=gear reltol=2e-4

* ---------------------------------------------------------------------------
* Parameters
* ---------------------------------------------------------------------------
.param tclk=25n
.param tclk0=12.5n
.param rsource=50
.param comp_cm={0.575*vref}
.param vramp=10m
.param tramp={tclk0+2*tclk}
.param cycles=80

* ---------------------------------------------------------------------------
* Sources
* ---------------------------------------------------------------------------
vsupply vdd 0 {vdd}

vclock clk_source 0 pulse(0 {vdd} {tclk0-0.1n} 200p 200p {tclk/2-200p} {tclk})
rclock clk_source clk {rsource}

* The ramp passes each clock edge half a step after its level. It falls
* again, because the latch keeps a trace of its last decisions and trips
* late in the direction of the ramp, so the offset is the mean of the two
* trip points.
vramp ramp 0 pwl(0 {-vramp} {tramp-tclk/2} {-vramp} {tramp-tclk/2+cycles*tclk} {vramp}
+ {tramp-tclk/2+2*cycles*tclk} {-vramp})
binp inp_source 0 v={comp_cm+v(ramp)/2}
rinp inp_source inp {rsource}
binn inn_source 0 v={comp_cm-v(ramp)/2}
rinn inn_source inn {rsource}

* ---------------------------------------------------------------------------
* DUT
* ---------------------------------------------------------------------------
xcomp vdd 0 inp inn clk outp outn quacol_comp

* wire load estimates
cwoutp outp 0 5f
cwoutn outn 0 5f

* ---------------------------------------------------------------------------
* Measures
* ---------------------------------------------------------------------------
* The waves go to comp_offset.dat for benches/model_blocks.py.

.control
set num_threads=1
save v(inp) v(inn) v(clk) v(outp) v(outn)
tran 0.5n 4075n
let vinput = v(inp) - v(inn)
let decision = v(outp) - v(outn)
let clk_level = v(clk)
linearize vinput decision clk_level
wrdata comp_offset.dat vinput decision clk_level
.endc

.end
