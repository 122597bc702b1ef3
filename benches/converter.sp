quacol converter testbench
* ---------------------------------------------------------------------------
* converter.sp   CDAC, comparator and SAR control on a bench input
* ---------------------------------------------------------------------------
* The charge amplifier is replaced by a 50 ohm source on each side, so the
* OTA's own output impedance is missing here. The column bench has it.

* ---------------------------------------------------------------------------
* Include
* ---------------------------------------------------------------------------
.include spice/quacol_sar.spice

* ---------------------------------------------------------------------------
* Options
* ---------------------------------------------------------------------------
.option method=gear

* ---------------------------------------------------------------------------
* Parameters
* ---------------------------------------------------------------------------
* clock period and first rising edge
.param tclk=25n
.param tclk0=12.5n
* reset release; frame 0 starts on the seventh rising edge after it, and
* its EVAL rises half a cycle later
.param trelease=100n
.param tframe0=262.5n
.param teval0=275n
* source impedance of references, clock and inputs
.param rsource=50
* input common mode, the amplifier's output level
.param vcm={vref}
.csparam tframe0={tframe0}
.csparam teval0={teval0}
.csparam vdd_level={vdd}

* ---------------------------------------------------------------------------
* Sources
* ---------------------------------------------------------------------------
vsupply vdd 0 {vdd}

vreference vref_source 0 {vref}
rreference vref_source vref {rsource}
vreturn vrefn_source 0 0
rreturn vrefn_source vrefn {rsource}

vclock clk_source 0 pulse(0 {vdd} {tclk0-0.1n} 200p 200p {tclk/2-200p} {tclk})
rclock clk_source clk {rsource}

vreset rstn_source 0 pwl(0 0 {trelease} 0 {trelease+200p} {vdd})
rreset rstn_source rstn {rsource}

* Differential input in mV, one value a frame from 30 ns into the frame:
* four warm-up frames at 0, the 32 code centres (D - 16) * 50 + 25 in
* full-scale jumps, +5 and -5, then -4 to +4 around the MSB threshold.
vinput vod_mv 0 pwl(
+ 0 0 830n 0 831n -775 1030n -775 1031n 775 1230n 775 1231n -725
+ 1430n -725 1431n 725 1630n 725 1631n -675 1830n -675 1831n 675
+ 2030n 675 2031n -625 2230n -625 2231n 625 2430n 625 2431n -575
+ 2630n -575 2631n 575 2830n 575 2831n -525 3030n -525 3031n 525
+ 3230n 525 3231n -475 3430n -475 3431n 475 3630n 475 3631n -425
+ 3830n -425 3831n 425 4030n 425 4031n -375 4230n -375 4231n 375
+ 4430n 375 4431n -325 4630n -325 4631n 325 4830n 325 4831n -275
+ 5030n -275 5031n 275 5230n 275 5231n -225 5430n -225 5431n 225
+ 5630n 225 5631n -175 5830n -175 5831n 175 6030n 175 6031n -125
+ 6230n -125 6231n 125 6430n 125 6431n -75 6630n -75 6631n 75
+ 6830n 75 6831n -25 7030n -25 7031n 25 7230n 25 7231n 5
+ 7430n 5 7431n -5 7630n -5 7631n -4 7830n -4 7831n -3
+ 8030n -3 8031n -2 8230n -2 8231n -1 8430n -1 8431n 0
+ 8630n 0 8631n 1 8830n 1 8831n 2 9030n 2 9031n 3
+ 9230n 3 9231n 4) td={tframe0}
binp inp_source 0 v={vcm}+0.5e-3*v(vod_mv)
binn inn_source 0 v={vcm}-0.5e-3*v(vod_mv)
rinp inp_source inp {rsource}
rinn inn_source inn {rsource}

* ---------------------------------------------------------------------------
* DUT
* ---------------------------------------------------------------------------
xsar vdd 0 clk rstn cmpp cmpn rst eval smpt smp cmc clkc
+ dp4 dp3 dp2 dp1 dp0 dn4 dn3 dn2 dn1 dn0 code4 code3 code2 code1 code0 valid
+ quacol_sar_cosim

xcdac vdd 0 vref vrefn inp inn smpt smp dp4 dp3 dp2 dp1 dp0 dn4 dn3 dn2 dn1 dn0
+ topp topn quacol_cdac

* The comparator's positive input takes TOPN, which rises above TOPP when
* the input exceeds the DAC trial level.
xcomp vdd 0 topn topp clkc cmpp cmpn quacol_comp

* wire load estimates
cwcmpp cmpp 0 5f
cwcmpn cmpn 0 5f

* ---------------------------------------------------------------------------
* Measures
* ---------------------------------------------------------------------------
* Frame n publishes its code 212.5 ns after it starts. Each code is read
* 100 ns later. Frames 4 to 37 count code errors, frames 38 to 46 place
* the MSB threshold between the last input that reads 15 and the first
* that reads 16. A decision that takes longer than the 12.5 ns CLKC pulse
* prints as 1e9 ns.

.control
set num_threads=1
save v(code4) v(code3) v(code2) v(code1) v(code0) v(valid) v(eval) v(clkc)
+ v(xcomp.oa) v(xcomp.ob)
tran 1n 9800n

let half = vdd_level / 2
let start = -1
meas tran start when v(eval)=$&half rise=1
if abs(start - teval0) gt 2e-9
  echo "EVAL of frame 0 rises at $&start, not at $&teval0"
  let start = -1
end

let errors = 0
let below = -1000
let above = 1000
let index = 0
repeat 43
  let frame = index + 4
  let tread = tframe0 + frame * 200e-9 + 312.5e-9
  let code = 0
  let failed = 0
  foreach bit 4 3 2 1 0
    let level = -1
    meas tran level find v(code$bit) at=$&tread
    if level lt 0
      let failed = 1
    end
    let code = code + (level gt half) * 2^$bit
  end
  let flag = -1
  meas tran flag find v(valid) at=$&tread
  if flag lt half
    let failed = 1
  end
  * the input of the table above: codes 0, 31, 1, 30 and so on, then
  * +5 and -5 mV, then -4 to +4 mV
  let pair = floor(index / 2)
  let digit = pair
  if index - 2 * pair gt 0.5
    let digit = 31 - pair
  end
  let input = (digit - 16) * 50 + 25
  if index eq 32
    let input = 5
  end
  if index eq 33
    let input = -5
  end
  if index gt 33
    let input = index - 38
  end
  let expected = floor(input / 50) + 16
  if index lt 34
    if failed or (code ne expected) or (start lt 0)
      let errors = errors + 1
      echo "frame $&frame input $&input mV code $&code expected $&expected"
    end
  else
    if failed or (start lt 0)
      let errors = errors + 1
    end
    if (code lt 16) and (input gt below)
      let below = input
    end
    if (code ge 16) and (input lt above)
      let above = input
    end
  end
  let index = index + 1
end

* decision time, CLKC rise to a latch split of half the supply, for each
* of the 5 comparisons of frames 0 to 46
let split = abs(v(xcomp.oa) - v(xcomp.ob))
let decision = 0
let edge = 1
repeat 235
  let clocked = -1
  let decided = -1
  meas tran clocked when v(clkc)=$&half rise=$&edge
  meas tran decided when split=$&half rise=$&edge
  let delay = decided - clocked
  if (clocked lt 0) or (decided lt 0) or (delay lt 0) or (delay gt 12.5e-9)
    let delay = 1
  end
  if delay gt decision
    let decision = delay
  end
  let edge = edge + 1
end
let decision_ns = decision * 1e9

let threshold = (below + above) / 2
if (below lt -100) or (above gt 100) or (above lt below)
  echo "MSB threshold not bracketed: below $&below mV, above $&above mV"
  let threshold = 1000
end
echo "code_errors = $&errors"
echo "msb_threshold_mv = $&threshold"
echo "decision_ns = $&decision_ns"
.endc

.end
