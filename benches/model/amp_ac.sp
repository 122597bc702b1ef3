quacol model charge amplifier testbench
* ---------------------------------------------------------------------------
* amp_ac.sp   Cu, Cf, DC gain and feedback factor of the charge amplifier
* ---------------------------------------------------------------------------
* The loop runs as benches/ota_ac.sp does in evaluation (RST and CMC low,
* the CDAC sampling): the differential loop is opened at the core's
* outputs, the DC gain is the differential output over the differential
* input at 10 Hz, and the feedback factor comes from the current-injection
* run. Beside the loop, a second amplifier with its inputs and outputs held
* at VREF gives Cf, and one cell in evaluation with a product of 1 gives Cu
* from its drive line to its product top plate, each at 1 MHz.
*
* Cf is the charge that reaches BLP when the outputs move by -1/2 (OUTN)
* and +1/2 (OUTP), as a differential output does. It holds the 17 units,
* the off reset switches and the coupling between inputs and outputs inside
* the drawn core, which adds about 0.2 % to the units alone.

* ---------------------------------------------------------------------------
* Include
* ---------------------------------------------------------------------------
.include spice/quacol_amp.spice
.include benches/core_loads.spice

* ---------------------------------------------------------------------------
* Options
* ---------------------------------------------------------------------------
.option sparse

* ---------------------------------------------------------------------------
* Parameters
* ---------------------------------------------------------------------------
.param rsource=50
.param ibias=10u
.param rbias=10meg
.param ldc=1T

* ---------------------------------------------------------------------------
* Sources
* ---------------------------------------------------------------------------
vsupply vdd 0 {vdd}
vvref   vref_source 0 {vref}
rvref   vref_source vref {rsource}
vvrefn  vrefn_source 0 0
rvrefn  vrefn_source vrefn {rsource}
iibias  vdd ibias {ibias}
ribias  vdd ibias {rbias}

vhigh high_source 0 {vdd}
rhigh high_source high {rsource}
vlow  low_source  0 0
rlow  low_source  low {rsource}

* differential break, amplifier side a, network side b
vinjp outp ap dc 0 ac 0
vinjn outn an dc 0 ac 0
iinjp 0 outp dc 0 ac 0
iinjn 0 outn dc 0 ac 0

* DC paths: across the reset switches, and VCMC at the loop's own level
lresetp outn blp {ldc}
lresetn outp bln {ldc}
ecmfb   cmfb_level 0 vol = 'v(vbn) + (v(outp) + v(outn)) / 2 - v(vref)'
lcmfb   vcmc cmfb_level {ldc}

* second amplifier, inputs and outputs held at VREF, outputs driven
vcfblp cfblp 0 dc {vref} ac 0
vcfbln cfbln 0 dc {vref} ac 0
vcfoutp cfoutp 0 dc {vref} ac 0
vcfoutn cfoutn 0 dc {vref} ac 0
icfbias vdd cfbias {ibias}
rcfbias vdd cfbias {rbias}

* One cell with its weight held at 1 by the write port and a product of
* 1, top plates held at VREF, the drive line driven
vcudrive cudrive 0 dc {vref} ac 0
vcuidle  cuidle  0 dc 0
vcutopp  cutopp  0 dc {vref} ac 0
vcutopc  cutopc  0 dc {vref} ac 0

* ---------------------------------------------------------------------------
* DUT
* ---------------------------------------------------------------------------
xcore     vdd 0 vref ibias blp bln ap an low vcmc vcmc vbn quacol_core
xfeedback vdd 0 blp bln outp outn low quacol_feedback

* next stages: bitlines and the sampling CDAC
xbitp blp vref vrefn vrefn 0 core_bitline
xbitn bln vref vrefn vrefn 0 core_bitline
xcdac vdd 0 vref vrefn outp outn high high high high high high high low low low low low
+ topp topn quacol_cdac
cwtopp topp 0 5f
cwtopn topn 0 5f

xcf vdd 0 vref cfbias cfblp cfbln cfoutp cfoutn low low quacol_amp

xcu vdd 0 high high low high high cuidle cudrive cutopp cutopc quacol_cell

* ---------------------------------------------------------------------------
* Measures
* ---------------------------------------------------------------------------
* T = (Tv Ti - 1) / (Tv + Ti + 2), Tv = -va / vb, Ti = ia / (1 - ia), as in
* benches/ota_ac.sp. Each value is printed once it is checked.

.control
set num_threads=1

op
let vocm = (v(outp) + v(outn)) / 2
let vodc = v(outp) - v(outn)
echo "amp_vocm = $&vocm"
echo "amp_vod_dc = $&vodc"

* voltage injection: the OTA's own gain
alter @vinjp[acmag] = 1
alter @vinjn[acmag] = -1
ac lin 1 10 10
let gain = (v(ap) - v(an)) / (v(blp) - v(bln))
let amp_gain_db = db(gain)
echo "amp_gain_db = $&amp_gain_db"
alter @vinjp[acmag] = 0
alter @vinjn[acmag] = 0

* current injection: the feedback factor
alter @iinjp[acmag] = 1
alter @iinjn[acmag] = -1
ac lin 1 10 10
let beta = -(v(blp) - v(bln)) / (v(outp) - v(outn))
let amp_beta = real(beta)
echo "amp_beta = $&amp_beta"
alter @iinjp[acmag] = 0
alter @iinjn[acmag] = 0

* Cf from the outputs to BLP
alter @vcfoutp[acmag] = 0.5
alter @vcfoutn[acmag] = -0.5
ac lin 1 1meg 1meg
let cf = 2 * abs(imag(i(vcfblp))) / (2 * pi * real(frequency))
echo "cf = $&cf"
alter @vcfoutp[acmag] = 0
alter @vcfoutn[acmag] = 0

* Cu from the drive line to the product top plate
alter @vcudrive[acmag] = 1
ac lin 1 1meg 1meg
let cu = abs(imag(i(vcutopp))) / (2 * pi * real(frequency))
echo "cu = $&cu"
alter @vcudrive[acmag] = 0
.endc

.end
