quacol ota_ac testbench
* ---------------------------------------------------------------------------
* ota_ac.sp   Loop gain of the charge amplifier in evaluation and reset
* ---------------------------------------------------------------------------
* The differential loop is opened at the drawn core's outputs, between the
* core and its feedback network (quacol_feedback), and the common-mode loop
* between the CMFB output VCMC and the OTA's common-mode gate VCMG, which
* the level above joins. Tian's method with a voltage and a current
* injection at each break keeps the loading of both sides exact.
*
* Evaluation: RST low, CDAC sampling, CMC low (sampling caps across the sense
* caps). Reset: RST high, CDAC off, CMC low and CMC high both checked.
*
* The bitlines float in evaluation and VCMC floats in every phase, so their
* DC levels come from 1 TH inductors that vanish above 1 Hz: one across each
* reset switch, and one that holds VCMC at the switched-capacitor loop's own
* steady state, VCMC - Vocm = VBN - VREF.
*
* The OTA's DC gain is its differential output over its differential input
* at 10 Hz, read in the voltage-injection run. T / beta at the break would
* read low, because capacitance between the inputs and outputs inside the
* drawn core closes a local loop that the break leaves shut. The unity-gain
* frequency is where T / beta falls through 1, far above that loop's reach,
* with beta read from the current-injection run.
* The charge gain is the output step when one bitline unit of each side
* moves by VREF in opposite directions, as one step of k does.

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
.param rsource = 50
.param ibias   = 10u
.param rbias   = 10meg
.param ldc     = 1T
* phase levels as fractions of VDD, evaluation by default
.param rst_on  = 0
.param cmc_on  = 0
.param smp_on  = 1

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

vrst  rst_source  0 {rst_on * vdd}
rrst  rst_source  rst {rsource}
vcmc  cmc_source  0 {cmc_on * vdd}
rcmc  cmc_source  cmc {rsource}
vsmp  smp_source  0 {smp_on * vdd}
rsmp  smp_source  smp {rsource}
vsmpt smpt_source 0 {smp_on * vdd}
rsmpt smpt_source smpt {rsource}
vdp   dp_source   0 {vdd}
rdp   dp_source   dp {rsource}
vdn   dn_source   0 0
rdn   dn_source   dn {rsource}

* differential break, amplifier side a, network side b
vinjp outp ap dc 0 ac 0
vinjn outn an dc 0 ac 0
iinjp 0 outp dc 0 ac 0
iinjn 0 outn dc 0 ac 0

* common-mode break, CMFB side vcmc, OTA side vcmg
vinjc vcmg vcmc dc 0 ac 0
iinjc 0 vcmg dc 0 ac 0

* one bitline unit of each side, moved for the charge gain
vstepp stepp vrefn dc 0 ac 0
vstepn stepn vrefn dc 0 ac 0

* DC paths
lresetp outn blp {ldc}
lresetn outp bln {ldc}
ecmfb   cmfb_level 0 vol = 'v(vbn) + (v(outp) + v(outn)) / 2 - v(vref)'
lcmfb   vcmc cmfb_level {ldc}

* ---------------------------------------------------------------------------
* DUT
* ---------------------------------------------------------------------------
xcore     vdd 0 vref ibias blp bln ap an cmc vcmc vcmg vbn quacol_core
xfeedback vdd 0 blp bln outp outn rst quacol_feedback

* next stages: bitlines and the sampling CDAC
xbitp blp vref vrefn stepp 0 core_bitline
xbitn bln vref vrefn stepn 0 core_bitline
xcdac vdd 0 vref vrefn outp outn smpt smp dp dp dp dp dp dn dn dn dn dn topp topn
+ quacol_cdac
cwtopp topp 0 5f
cwtopn topn 0 5f

* ---------------------------------------------------------------------------
* Measures
* ---------------------------------------------------------------------------
* Each phase runs the differential loop (mode -1) and the common-mode loop
* (mode 1). T = (Tv Ti - 1) / (Tv + Ti + 2), Tv = -va / vb, Ti = ia / (1 - ia).

.control
set num_threads=1

let eval_gain_db  = 1e3
let eval_port_gain_db = 1e3
let eval_ugf_mhz  = 1e6
let eval_loop_mhz = 1e6
let eval_pm_deg   = 1e3
let reset_gain_db = 1e3
let reset_ugf_mhz = 1e6
let reset_pm_deg  = 1e3
let cmfb_pm_phase = vector(3)
let failed = 0

foreach phase 0 1 2
  if $phase = 0
    alterparam rst_on = 0
    alterparam cmc_on = 0
    alterparam smp_on = 1
  end
  if $phase = 1
    alterparam rst_on = 1
    alterparam cmc_on = 0
    alterparam smp_on = 0
  end
  if $phase = 2
    alterparam rst_on = 1
    alterparam cmc_on = 1
    alterparam smp_on = 0
  end
  reset

  let cm_level = 0
  let vod = 1
  op
  let cm_level = (v(outp) + v(outn)) / 2
  let vod = v(outp) - v(outn)
  if cm_level < 0.7 | cm_level > 0.9 | abs(vod) > 0.01
    echo ota_ac: phase $phase, no valid operating point (Vocm $&cm_level V, Vod $&vod V)
    let failed = failed + 1
  end

  foreach mode -1 1
    * voltage injection
    if $mode = -1
      alter @vinjp[acmag] = 1
      alter @vinjn[acmag] = -1
    else
      alter @vinjc[acmag] = 1
    end
    ac dec 40 10 10G
    set voltage_run = $curplot
    if $mode = -1
      let tv = -(v(ap) - v(an)) / (v(outp) - v(outn))
      let direct = -(v(ap) - v(an)) / (v(blp) - v(bln))
    else
      let tv = -v(vcmc) / v(vcmg)
      let direct = tv / tv
    end
    alter @vinjp[acmag] = 0
    alter @vinjn[acmag] = 0
    alter @vinjc[acmag] = 0

    * current injection
    if $mode = -1
      alter @iinjp[acmag] = 1
      alter @iinjn[acmag] = -1
    else
      alter @iinjc[acmag] = 1
    end
    ac dec 40 10 10G
    if $mode = -1
      let ia = (i(vinjp) - i(vinjn)) / 2
      let beta = -(v(blp) - v(bln)) / (v(outp) - v(outn))
    else
      let ia = i(vinjc)
      let beta = v(vcmg) / v(vcmg)
    end
    alter @iinjp[acmag] = 0
    alter @iinjn[acmag] = 0
    alter @iinjc[acmag] = 0

    let ti = ia / (1 - ia)
    let tvx = {$voltage_run}.tv
    let t = (tvx * ti - 1) / (tvx + ti + 2)
    let tdb = db(t)
    let tph = 180 / pi * cph(t)
    let adb = db(t / beta)
    let direct_db = db({$voltage_run}.direct)

    * differential loop gain, for the datasheet plot
    if $mode = -1
      wrdata ota_loop_{$phase}.dat tdb tph
    end

    let fc = -1
    let ph = -1e3
    let fu = -1
    let a0 = -1e3
    let a0_port = -1e3
    meas ac fc when tdb = 0 fall = 1 > /dev/null
    meas ac ph find tph when tdb = 0 fall = 1 > /dev/null
    meas ac a0 find direct_db at = 10 > /dev/null
    meas ac a0_port find adb at = 10 > /dev/null
    if fc < 0 | ph < -900
      echo ota_ac: phase $phase mode $mode, loop gain never crosses unity
      let failed = failed + 1
    end
    let pm = 180 + ph

    if $mode = 1
      let cmfb_pm_phase[$phase] = pm
    else
      meas ac fu when adb = 0 fall = 1 > /dev/null
      if fu < 0 | a0 < 0
        echo ota_ac: phase $phase, no OTA gain or unity-gain frequency
        let failed = failed + 1
      end
      if $phase = 0
        let eval_gain_db = a0
        let eval_port_gain_db = a0_port
        let eval_ugf_mhz = fu / 1e6
        let eval_loop_mhz = fc / 1e6
        let eval_pm_deg = pm
      else
        if a0 < reset_gain_db
          let reset_gain_db = a0
        end
        if fu / 1e6 < reset_ugf_mhz
          let reset_ugf_mhz = fu / 1e6
        end
        if pm < reset_pm_deg
          let reset_pm_deg = pm
        end
      end
    end
    destroy $voltage_run
  end
end

* Charge gain: one unit of each bitline moved by VREF in opposite directions,
* as when one product goes from 0 to 1. The output must step up by about
* 2 Cu VREF / Cf.
alterparam rst_on = 0
alterparam cmc_on = 0
alterparam smp_on = 1
reset
alter @vstepp[acmag] = 1
alter @vstepn[acmag] = -1
ac lin 1 1k 1k
let step_mv = 1e3 * real(v(outp) - v(outn)) * @vvref[dc]
if step_mv le 0
  echo ota_ac: a rising product gives a falling OUTP - OUTN
  let failed = failed + 1
end
echo step_mv = $&step_mv

if failed > 0
  echo ota_ac: $&failed measurements failed
  echo dc_gain_db = nan
  echo ugf_mhz = nan
  echo phase_margin_deg = nan
  echo cmfb_pm_deg = nan
else
  let dc_gain_db = eval_gain_db
  if reset_gain_db < dc_gain_db
    let dc_gain_db = reset_gain_db
  end
  let ugf_mhz = eval_ugf_mhz
  if reset_ugf_mhz < ugf_mhz
    let ugf_mhz = reset_ugf_mhz
  end
  let phase_margin_deg = eval_pm_deg
  if reset_pm_deg < phase_margin_deg
    let phase_margin_deg = reset_pm_deg
  end
  let cmfb_pm_deg = minimum(cmfb_pm_phase)
  let cmfb_pm_eval_deg = cmfb_pm_phase[0]
  let cmfb_pm_reset_deg = cmfb_pm_phase[1]
  let cmfb_pm_refresh_deg = cmfb_pm_phase[2]
  echo dc_gain_db = $&dc_gain_db
  echo ugf_mhz = $&ugf_mhz
  echo phase_margin_deg = $&phase_margin_deg
  echo eval_gain_db = $&eval_gain_db
  echo eval_port_gain_db = $&eval_port_gain_db
  echo eval_ugf_mhz = $&eval_ugf_mhz
  echo eval_loop_mhz = $&eval_loop_mhz
  echo eval_pm_deg = $&eval_pm_deg
  echo reset_gain_db = $&reset_gain_db
  echo reset_ugf_mhz = $&reset_ugf_mhz
  echo reset_pm_deg = $&reset_pm_deg
  echo cmfb_pm_deg = $&cmfb_pm_deg
  echo cmfb_pm_eval_deg = $&cmfb_pm_eval_deg
  echo cmfb_pm_reset_deg = $&cmfb_pm_reset_deg
  echo cmfb_pm_refresh_deg = $&cmfb_pm_refresh_deg
end
.endc

.end
