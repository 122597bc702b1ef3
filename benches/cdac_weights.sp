quacol CDAC weights testbench
* ---------------------------------------------------------------------------
* cdac_weights.sp   Sampled attenuation and bit weights of the CDAC
* ---------------------------------------------------------------------------
* Three frames sample -vin, 0 and +vin with the phases of the SAR control.
* Each is then held at the MSB trial (D = 16), and the frame that sampled 0
* sets one more bit every cycle (24, 28, 30, 31) and finally clears the
* MSB (15), so every step moves exactly one bit. The comparator sits on the
* top plates unclocked, as the load that the column gives them.

* ---------------------------------------------------------------------------
* Options
* ---------------------------------------------------------------------------
.option method=gear

* ---------------------------------------------------------------------------
* Parameters
* ---------------------------------------------------------------------------
.param rsource=50
.param vin=0.5
* frames start at tframe, +250 ns and +500 ns, SMPT and SMP 12.5 ns later
.param tframe=50n

* ---------------------------------------------------------------------------
* Sources
* ---------------------------------------------------------------------------
vsupply vdd 0 {vdd}

vreference vref_source 0 {vref}
rreference vref_source vref {rsource}
vreturn vrefn_source 0 0
rreturn vrefn_source vrefn {rsource}

* differential input about VREF, changed while the CDAC is converting
vinp inp_source 0 pwl(0 {vref-vin/2} {tframe+150n} {vref-vin/2} {tframe+151n} {vref}
+ {tframe+400n} {vref} {tframe+401n} {vref+vin/2})
rinp inp_source inp {rsource}
vinn inn_source 0 pwl(0 {vref+vin/2} {tframe+150n} {vref+vin/2} {tframe+151n} {vref}
+ {tframe+400n} {vref} {tframe+401n} {vref-vin/2})
rinn inn_source inn {rsource}

* SMPT and SMP of the three frames, 200 ps edges
vsmpt smpt_source 0 pulse(0 {vdd} {tframe+12.4n} 200p 200p {62.3n} 250n 3)
rsmpt smpt_source smpt {rsource}
vsmp smp_source 0 pulse(0 {vdd} {tframe+12.4n} 200p 200p {74.8n} 250n 3)
rsmp smp_source smp {rsource}

* MSB trial in every frame from 87.5 ns, the bit walk in the second frame
vdp4 dp4_source 0 pulse(0 {vdd} {tframe+87.4n} 200p 200p {149.8n} 250n 3)
rdp4 dp4_source dp4 {rsource}
vdp3 dp3_source 0 pwl(0 0 {tframe+362.4n} 0 {tframe+362.6n} {vdd} {tframe+499.9n} {vdd} {tframe+500.1n} 0)
rdp3 dp3_source dp3 {rsource}
vdp2 dp2_source 0 pwl(0 0 {tframe+387.4n} 0 {tframe+387.6n} {vdd} {tframe+499.9n} {vdd} {tframe+500.1n} 0)
rdp2 dp2_source dp2 {rsource}
vdp1 dp1_source 0 pwl(0 0 {tframe+412.4n} 0 {tframe+412.6n} {vdd} {tframe+499.9n} {vdd} {tframe+500.1n} 0)
rdp1 dp1_source dp1 {rsource}
vdp0 dp0_source 0 pwl(0 0 {tframe+437.4n} 0 {tframe+437.6n} {vdd} {tframe+499.9n} {vdd} {tframe+500.1n} 0)
rdp0 dp0_source dp0 {rsource}

* DN = NOT DP, as the logic drives it
vdn4 dn4_source 0 pulse({vdd} 0 {tframe+87.4n} 200p 200p {149.8n} 250n 3)
rdn4 dn4_source dn4 {rsource}
vdn3 dn3_source 0 pwl(0 {vdd} {tframe+362.4n} {vdd} {tframe+362.6n} 0 {tframe+499.9n} 0 {tframe+500.1n} {vdd})
rdn3 dn3_source dn3 {rsource}
vdn2 dn2_source 0 pwl(0 {vdd} {tframe+387.4n} {vdd} {tframe+387.6n} 0 {tframe+499.9n} 0 {tframe+500.1n} {vdd})
rdn2 dn2_source dn2 {rsource}
vdn1 dn1_source 0 pwl(0 {vdd} {tframe+412.4n} {vdd} {tframe+412.6n} 0 {tframe+499.9n} 0 {tframe+500.1n} {vdd})
rdn1 dn1_source dn1 {rsource}
vdn0 dn0_source 0 pwl(0 {vdd} {tframe+437.4n} {vdd} {tframe+437.6n} 0 {tframe+499.9n} 0 {tframe+500.1n} {vdd})
rdn0 dn0_source dn0 {rsource}

vlow low_source 0 0
rlow low_source low {rsource}

* ---------------------------------------------------------------------------
* DUT
* ---------------------------------------------------------------------------
xcdac vdd 0 vref vrefn inp inn smpt smp dp4 dp3 dp2 dp1 dp0 dn4 dn3 dn2 dn1 dn0
+ topp topn quacol_cdac

* the comparator's positive input takes TOPN, as in the column
xcomp vdd 0 topn topp low cmpp cmpn quacol_comp

* wire load estimates
cwcmpp cmpp 0 5f
cwcmpn cmpn 0 5f

* ---------------------------------------------------------------------------
* Measures
* ---------------------------------------------------------------------------
* The waves go to cdac_weights.dat for benches/model_blocks.py.

.control
set num_threads=1
save v(topp) v(topn) v(smpt) v(inp) v(inn)
tran 1n 700n
let vcompare = v(topn) - v(topp)
let topcm = (v(topp) + v(topn)) / 2
let vinput = v(inp) - v(inn)
let smpt_level = v(smpt)
linearize vcompare topcm vinput smpt_level
wrdata cdac_weights.dat vcompare topcm vinput smpt_level
.endc

.end
