quacol feedback_cf testbench
* ---------------------------------------------------------------------------
* feedback_cf.sp   Net feedback capacitance of the feedback network
* ---------------------------------------------------------------------------
* RST is low, so the reset switches are off, and the inputs and outputs sit
* at VREF as in evaluation. Each output is driven in turn with 1 V AC while
* both inputs are held at AC ground, and the current into an input over the
* voltage across it gives its capacitance to that output. A lone unit on its
* own nodes is read the same way, so the figure sets the drawn network
* against 17 units at the corner.

* ---------------------------------------------------------------------------
* Options
* ---------------------------------------------------------------------------
.option gmin=1e-15

* ---------------------------------------------------------------------------
* Parameters
* ---------------------------------------------------------------------------
.param rsource = 50
* Magic extracts 1.04 fF between the plates of every drawn 3 x 3 unit, on
* top of the kit's model. The reference unit carries it, as the cells'
* schematic does, so that only the network's own wiring counts.
.param plate_edge = 1.04f

* ---------------------------------------------------------------------------
* Sources
* ---------------------------------------------------------------------------
vsupply vdd 0 {vdd}
vrst    rst_source 0 0
rrst    rst_source rst {rsource}

* inputs held at VREF, the ammeters of the measurement
vblp  blp_source  0 {vref}
rblp  blp_source  blp {rsource}
vbln  bln_source  0 {vref}
rbln  bln_source  bln {rsource}
vunit unit_source 0 {vref}
runit unit_source unit {rsource}

* outputs at VREF, driven in turn
voutp outp_source  0 dc {vref} ac 0
routp outp_source  outp {rsource}
voutn outn_source  0 dc {vref} ac 0
routn outn_source  outn {rsource}
vdrive drive_source 0 dc {vref} ac 1
rdrive drive_source drive {rsource}

* ---------------------------------------------------------------------------
* DUT
* ---------------------------------------------------------------------------
xfeedback vdd 0 blp bln outp outn rst quacol_feedback

* reference unit
xunit unit drive sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
cunit unit drive {plate_edge}

* ---------------------------------------------------------------------------
* Measures
* ---------------------------------------------------------------------------
* C = Im(I / V) / (2 pi f) at 1 MHz, far above the off switches' corner.

.control
set num_threads=1
save i(vblp) i(vbln) i(vunit) v(blp) v(bln) v(outp) v(outn) v(unit) v(drive)
let failed = 0
let units = 17
let omega = 2 * pi * 1e6
let c_blp_outn = 0
let c_blp_outp = 0
let c_bln_outp = 0
let c_bln_outn = 0
let cu = 0

op
let level = @vblp[dc]
let spread = abs(v(blp) - level) + abs(v(bln) - level) + abs(v(outp) - level) + abs(v(outn) - level)
if spread > 0.01
  echo feedback_cf: inputs and outputs not at VREF
  let failed = failed + 1
end

* OUTN driven
alter @voutn[acmag] = 1
ac lin 1 1e6 1e6
let c_blp_outn = imag(i(vblp) / (v(outn) - v(blp))) / omega
let c_bln_outn = imag(i(vbln) / (v(outn) - v(bln))) / omega
let cu = imag(i(vunit) / (v(drive) - v(unit))) / omega
alter @voutn[acmag] = 0

* OUTP driven
alter @voutp[acmag] = 1
ac lin 1 1e6 1e6
let c_bln_outp = imag(i(vbln) / (v(outp) - v(bln))) / omega
let c_blp_outp = imag(i(vblp) / (v(outp) - v(blp))) / omega
alter @voutp[acmag] = 0

if cu < 15e-15 | cu > 40e-15
  echo feedback_cf: reference unit outside 15 to 40 fF
  let failed = failed + 1
end
if c_blp_outn < units * cu / 2 | c_bln_outp < units * cu / 2
  echo feedback_cf: an input has less than half its feedback capacitance
  let failed = failed + 1
end

if failed > 0
  echo feedback_cf: $&failed checks failed
  echo cf_error_pct = nan
else
  let cf_p_error_pct = 100 * ((c_blp_outn - c_blp_outp) / (units * cu) - 1)
  let cf_n_error_pct = 100 * ((c_bln_outp - c_bln_outn) / (units * cu) - 1)
  let cf_error_pct = cf_p_error_pct
  * midpoint of the row's bounds, which picks the side nearer to either bound
  let centre = 0.3
  if abs(cf_n_error_pct - centre) > abs(cf_p_error_pct - centre)
    let cf_error_pct = cf_n_error_pct
  end
  let c_blp_outn_ff = 1e15 * c_blp_outn
  let c_blp_outp_ff = 1e15 * c_blp_outp
  let c_bln_outp_ff = 1e15 * c_bln_outp
  let c_bln_outn_ff = 1e15 * c_bln_outn
  let cu_ff = 1e15 * cu
  echo cf_error_pct = $&cf_error_pct
  echo cf_p_error_pct = $&cf_p_error_pct
  echo cf_n_error_pct = $&cf_n_error_pct
  echo c_blp_outn_ff = $&c_blp_outn_ff
  echo c_blp_outp_ff = $&c_blp_outp_ff
  echo c_bln_outp_ff = $&c_bln_outp_ff
  echo c_bln_outn_ff = $&c_bln_outn_ff
  echo cu_ff = $&cu_ff
end
.endc

.end
