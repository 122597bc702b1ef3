.. ---------------------------------------------------------------------------
.. design_review.rst   Review findings of the plan and the runs that cover them
.. ---------------------------------------------------------------------------

Design review
=============

The plan was reviewed before any circuit was designed, a second reading of
the plan followed, and the plan for drawing the core was reviewed before the
layout. Each finding below gives the failing case, its severity, the fix or
the reason for none, and the run or test that covers it with its result. The
runs of sections 1 to 3 are schematic simulations with junction areas and
estimated wire loads, made before the core was drawn. From section 4 on, the
core is simulated from its extracted layout and the other blocks from their
schematics. ``make review`` and ``make crossings`` repeat the corner runs
that are not part of CI, and ``make test`` repeats the rest at all five
corners.

1. First review
---------------

The table below holds the nine findings of the first review.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 24 42

   * - No.
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - 1
     - A PMOS input pair has no headroom at a 0.8 V common mode (ss and sf,
       -40 C, 1.71 V)
     - blocker
     - nfet_01v8_lvt input pair (L = 0.5 um) folded into PMOS, unity-gain
       reset at 0.8 V
     - ota_op, reset operating point, every OTA device: smallest VDS - VDSsat
       35.8 mV at ss, -40 C (1.71 and 1.62 V), 17.0 mV at sf, -40 C (1.71 and
       1.62 V), 41 mV at tt. All positive. The input stack VGS + VDSsat,tail
       is 0.764 V at ss, -40 C, over the plan's 0.72 V, with 36 mV left to
       the 0.8 V input.
   * - 2
     - Switches have a dead band near 0.9 to 1.05 V
     - blocker
     - lvt switches wherever 0.8 V passes, lvt transmission gates for the
       CDAC input, every switch sized at ss, -40 C, 1.62 V
     - cell_ron (plate switches, 0 to 0.8 V, the only levels a plate takes):
       2.88 kOhm at ss, 1.62 V, 0.79 kOhm at ss, 1.71 V, 0.69 kOhm at sf,
       1.62 V. core_ron (0.4 to 1.2 V): reset switch 2.8 kOhm and CMFB
       switches 46.4 kOhm at ss, 1.62 V (a 1.9 ns time constant against a
       12.5 ns phase). cdac_ron (0.4 to 1.2 V): input switches of a whole half 1.45 kOhm, top-plate switches 6.46 kOhm at ss, 1.62 V, so the input switches stay under 2 kOhm. The column at ss, k = 9 to 16, runs
       in CI.
   * - 3
     - The CDAC tracks with the previous code and moves on the sampling edge
     - blocker
     - bottom-plate sampling, SMPT opens at 75 ns, SMP at 87.5 ns, then the
       MSB trial, every phase edge half a cycle apart
     - column at tt with k in the order 0, 16, 8, 0, 1, 15, 2, 14 and so on:
       every code within 0.5 LSB of p(k), no step under one code.
       tests/test_sar.py asserts the order and times of every phase edge.
   * - 4
     - Top-plate parasitics scale the DAC and push k = 1 and 15 out
     - major
     - bottom-plate sampling, so parasitics scale input and DAC alike
     - column at ff (CI) with junction areas and wire loads on the top plates;
       converter (CDAC, comparator and SAR control, 32 code centres in full-scale jumps): no code error at all five corners and at ss and sf, 1.62 V.
   * - 5
     - A settling testbench without the CDAC reads short
     - major
     - the settling testbench holds the CDAC and comparator input and runs a
       k = 0 frame before the k = 16 step
     - settling at tt (CI run, commit f9e45c1): 34.6 ns with the CDAC and
       comparator input, 14.7 ns with the bare core on the same array, a
       ratio of 2.36. Over the five corners 32.6 to 36.9 ns (fs), against
       the 60 ns row.
   * - 6
     - Phase margin measured in one phase only
     - major
     - ota_ac opens the loop in both phases and prints the worse margin, and
       the CMFB loop's margin beside it
     - ota_ac: worse phase margin 68.4 degrees at ss, -40 C and 69.2 degrees at
       ff, 85 C, in both cases the reset phase. Evaluation 85.7 to 94.5
       degrees. CMFB 87.1 to 87.8 degrees at all five corners. On the
       extracted core (CI run at commit 0971938): 67.8 to 69.8 degrees in
       reset, 85.8 to 93.8 in evaluation, and the common-mode loop 80.4 to
       85.0 degrees (section 4, finding 10).
   * - 7
     - The output stack runs out of swing when hot
     - major
     - output-stack devices at IF 1.5 or less, PMOS source and NMOS sink at
       about 0.22 V of VDS
     - ota_levels, gain at the k = 0 and k = 16 output levels: 50.6 dB at fs,
       85 C, 1.62 V and 53.0 dB at ff, 85 C, 1.62 V (42 dB in the review's
       case), read then as T / beta at the break. The ripple testbench at fs
       (CI run, commit f9e45c1) moves the k = 16 sample by 0.068 LSB and the
       k = 0 sample by 0.069 LSB. On the extracted core, as the OTA's own
       gain: 60.3 dB at fs and 60.4 dB at ff, 1.62 V, and 64.6 and 64.2 dB at
       1.71 V (section 5). The ripple testbench at fs on the extracted core
       (CI run, commit 0971938) shows 0.063 LSB.
   * - 8
     - The CPU budget left out the planted faults
     - major
     - faults aim at short testbenches
     - Time of each one-thread run at tt in the CI run at commit f9e45c1,
       from its files' times with eight runs on eight cores: column 716 s
       (budget 360 s), ripple 175 s (360 s), startup 155 s (180 s),
       settling 202 s (40 s), ota_ac 5 s and noise 1 s (40 s), offset 26 s
       a sample at ss and ff (40 s), logic under 1 s (60 s). The column and
       settling testbenches are over their budgets. The whole run took 137
       CPU minutes (17.6 min on 8 cores) against the 200 CPU minutes of
       the plan, which also holds the model, the flow, the core
       configuration and the faults. The converter testbench, in CI from
       commit 1cc0bf1 for the msb_threshold row, adds 143 s at tt, and the
       whole run then takes 153 CPU minutes (20.6 min on 8 cores). With
       the drawn core (clean-clone CI run at commit 0971938) the whole run
       takes 137.8 CPU minutes (19.5 min on 8 cores), with the core
       configuration and two of the four faults; section 6 gives the time of
       each testbench.
   * - 9
     - Reset state, first frame and comparator ties undefined
     - minor
     - RST high with the CMFB clocked while rst_n is low, valid after a
       whole reset phase and four warm-up frames, a tie read as 0
     - tests/test_sar.py: no unknown output after reset in Icarus, ties and
       unknown comparator levels read as 0. The logic testbench of signoff
       prints reset_unknowns = 0. The column testbench's k = 8 frames use four
       rise-cell and four fall-cell products; its run at ss is in CI.

2. Second reading of the plan
-----------------------------

The four cases below were found by reading the plan and the specification.
Each was checked by the shortest run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 24 42

   * - No.
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - 1
     - The CMFB has no clock while rst_n is low, so the first valid codes can
       come from an unsettled amplifier
     - major
     - CMC = clk AND rst from the SAR control, so the CMFB refreshes on every
       clock cycle while rst_n is low and four times in each reset phase.
       valid waits for a whole reset phase and four warm-up frames.
     - startup, CI run at commit f9e45c1: common mode within 10 mV of VREF
       50 to 175 ns after the supply ramp, first valid code 23 for k = 12
       (p = 23.5) at all five corners. The row startup_first_code of
       signoff/quacol.toml keeps the case. The column testbench counts any
       valid flag in a warm-up frame as an error.
   * - 2
     - Complementary CDAC controls shift every threshold by half an LSB
     - major
     - DN = NOT DP, the fixed unit at VREFN in the P half and at VREF in the
       N half during conversion, so the MSB trial sits at zero input
     - converter (1 mV steps, CI run at commit 1cc0bf1): the 15/16
       transition lies at -0.5 or 0.5 mV at every corner, the resolution of
       the steps. The row msb_threshold of signoff/quacol.toml keeps the
       case with a 5 mV window, a fifth of the 25 mV shift.
   * - 3
     - Five free-running ripple phases can miss the supply edges that move
       the sample most
     - major
     - the ripple testbench sweeps the ripple edge in 1 ns steps before the
       SMPT and RST falling edges, both polarities, at k = 0 and 16, and CI
       keeps the worst phases
     - ripple_sweep at tt, schematic (``make ripple-sweep``, 12 runs of 14
       frames): the largest shift is 0.077 LSB with the edge 1 ns before SMPT
       falls (both polarities, k = 0 and 16 alike), 0.040 LSB 10 ns before.
       Around RST it is 0.040 LSB or less, largest 1 ns after RST falls. The
       ripple testbench keeps these phases: the supply edge 1 ns before SMPT
       falls (both polarities, k = 0, 8 and 16) and 1 ns after RST falls, and
       the ground edge 1 ns before SMPT falls, and shows 0.058 to 0.085 LSB
       over the five corners (CI run at commit f9e45c1). Table in section 3.
   * - 4
     - Ground bounce reaches the result as a differential signal
     - major
     - a separate reference return VREFN is the low drive level of the cells
       and the CDAC, so VSS carries no signal charge
     - ripple_sweep at tt, schematic: a 30 mV ground bounce moves the sample
       by 0.0115 LSB at most (edge 1 ns before SMPT falls, k = 0), against
       the 0.28 LSB that the case computes with VSS as the low drive level.
       In the ripple testbench (CI run at commit f9e45c1) the bounce moves
       the sample by 0.003 to 0.014 LSB over the five corners. The row
       ground_bounce of signoff/quacol.toml keeps the case at 0.25 LSB.

3. Ripple phase sweep
---------------------

Largest shift of the sampled differential output, in LSB, against the time
by which the ripple edge leads the falling edge of SMPT or RST (a negative
lead is after the edge). Supply: 180 mV square through 1 ohm, both
polarities, k = 0 and 16. Ground: 30 mV square through 1 ohm, rising, k = 0
and 16. Run: ripple_sweep at tt, schematic, ``make ripple-sweep``.

.. list-table::
   :header-rows: 1

   * - Lead (ns)
     - Supply, SMPT
     - Supply, RST
     - Ground, SMPT or RST
   * - 10
     - 0.040
     - 0.014
     - 0.0025
   * - 8
     - 0.041
     - 0.008
     - 0.0021
   * - 6
     - 0.045
     - 0.006
     - 0.0031
   * - 4
     - 0.055
     - 0.030
     - 0.0016
   * - 3
     - 0.063
     - 0.038
     - 0.0035
   * - 2
     - 0.073
     - 0.039
     - 0.0067
   * - 1
     - 0.077
     - 0.039
     - 0.0115
   * - 0
     - 0.046
     - 0.040
     - 0.0034
   * - -1
     - 0.024
     - 0.040
     - 0.0028

The rows at 9, 7 and 5 ns lie between their neighbours (0.040, 0.043 and
0.049 LSB at SMPT). With the edge 10 ns before SMPT falls the shift is still
0.040 LSB, so that part does not come from the edge's transient; an edge in
the last 3 ns before the bottom plates open adds up to 0.037 LSB.

4. Drawing the core
-------------------

The table below holds the five findings of the review of the plan for
drawing the core and putting its extraction into every row.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 24 42

   * - No.
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - 10
     - The loop testbenches lose their DC path inside a drawn core, because
       VCMC and VBN become inner nets of a flat extraction
     - blocker
     - the drawn cell brings the CMFB output (VCMC), the OTA's common-mode
       gate (VCMG) and VBN out as ports, and ``quacol_amp`` joins VCMC and
       VCMG. ota_ac, core_ac, noise and ota_levels keep their DC path at
       VCMC and open the common-mode loop between VCMC and VCMG
     - ota_ac on the extracted core at the five corners (CI run at commit
       0971938): common-mode loop margin 85.3 to 86.7 degrees in evaluation,
       80.4 to 85.0 in reset with CMC low and 86.8 to 87.5 in reset with CMC
       high (refresh), worst 80.4 degrees at ss, held by the own row
       cmfb_phase_margin at 60 degrees. core_ac gives the OTA's DC gain of
       the core alone, 68.0 to 70.3 dB, in ``signoff/quacol_core.toml``
   * - 11
     - A circuit fault inside the drawn cell changes nothing that the
       models configuration simulates
     - major
     - the fault is planted in the feedback network, which stays a SPICE
       level: one of the 17 feedback units of BLP is wired to OUTP. It fails
       the own row charge_gain (ota_ac's output step for one step of k,
       93.75 mV within 2 %), about 5 s a corner
     - the fault's run of charge_gain at the five corners (CI run at commit
       0971938) gives 99.73 to 99.81 mV and fails the row, which holds 93.88
       to 93.95 mV without it
   * - 12
     - The extracted core makes every run that holds it slower, and CI was
       already at 181 CPU-minutes
     - major
     - KLU in the transient testbenches, two cells read back a frame in the
       column testbench (30 frames instead of 38), and a settling testbench
       that starts from ``.ic`` lines and drops its bare copy (Design
       failures, 5.5)
     - clean-clone CI run at commit 0971938: 137.8 CPU minutes and 19.5 min
       on 8 cores, against 150 for this step (section 6)
   * - 13
     - Rows met before could go to ``signoff/pending`` instead of failing
     - major
     - every row met on the schematic stays gating. No row missed on the
       extracted core, so ``signoff/pending`` holds only the model, logic
       and flow rows and the two faults that come with them
     - CI run at commit 0971938: every row of ``signoff/quacol.toml`` met on
       the extracted core at the five corners, SIGNOFF OPEN with only the
       model, logic and flow rows failing, and SIGNOFF PASS for
       ``signoff/quacol_core.toml``
   * - 14
     - An xschem parent of xschem leaves compares stale sizes in LVS after a
       leaf edit
     - minor
     - the drawn cell's schematic is the hand-written ``spice/quacol_core.spice``
       over the three leaf netlists, listed in both configurations, and the
       netlist rule remakes a leaf's netlist whenever its sheet changes
     - M1A's width edited to 35.5 um in ``xschem/quacol_ota.sch``, then
       ``make all`` and the core configuration's LVS: it fails with
       "xota/XM1A is nfet_01v8_lvt W=35.5 L=0.5 in the schematic and
       W=34.98 L=0.5 in the layout", and passes again once the sheet is
       restored

5. Corner crossings
-------------------

The five sign-off corners leave out several crossings of the specification's
ranges. Each block's shortest testbench ran once at each of the corners of
``review/crossings.toml`` (``make crossings``, at commit a9881ac) with the
core, comparator, CDAC and feedback network simulated from their
extractions and the cells from their schematic. Every row that these
testbenches carry was met, so no crossing needed a repair or a row of its
own. The table below gives the figures. The gain at the output levels is the
OTA's own gain with its outputs at 0.425 V and 1.175 V (ota_levels), and the
array testbench writes and reads every cell.

.. list-table::
   :header-rows: 1

   * - Crossing
     - OTA gain (dB)
     - UGF (MHz)
     - Phase margin (deg)
     - CMFB margin (deg)
     - Gain at output levels (dB)
     - Settling (ns)
     - Converter code errors, MSB threshold (mV)
     - Array read errors
     - Start-up (ns), first code errors
   * - ff, 85 C, 1.71 V
     - 67.3
     - 102
     - 70.7
     - 84.7
     - 64.2
     - 31.8
     - 0, -0.5
     - 0
     - 250, 0
   * - ss, 85 C, 1.71 V
     - 69.0
     - 88
     - 71.8
     - 82.8
     - 64.2
     - 39.5
     - 0, -0.5
     - 0
     - 250, 0
   * - ff, -40 C, 1.89 V
     - 68.6
     - 131
     - 70.6
     - 84.6
     - 67.4
     - 28.1
     - 0, -0.5
     - 0
     - 150, 0
   * - sf, 85 C, 1.71 V
     - 67.8
     - 95
     - 71.4
     - 84.6
     - 63.8
     - 34.4
     - 0, -0.5
     - 0
     - 100, 0
   * - fs, -40 C, 1.71 V
     - 69.2
     - 123
     - 69.6
     - 81.6
     - 67.5
     - 32.6
     - 0, -0.5
     - 0
     - 100, 0
   * - ss, -40 C, 1.71 V, res and cap low
     - 70.3
     - 153
     - 67.0
     - 80.9
     - 67.9
     - 29.6
     - 0, -0.5
     - 0
     - 150, 0
   * - ff, 85 C, 1.89 V, res and cap high
     - 68.0
     - 83
     - 74.3
     - 84.7
     - 65.9
     - 38.0
     - 0, -0.5
     - 0
     - 250, 0

The smallest phase margin, 67.0 degrees in reset, comes with low passive
values at ss, where the loads are lightest. The longest settling, 39.5 ns at
ss and 85 C, and the lowest gain at the output levels, 63.8 dB at sf and
85 C, keep 20 ns and 3.8 dB from their limits. One step of k moves the
output by 92.5 to 93.0 mV at every crossing, within the 91.875 to
95.625 mV of the charge-gain row. The drawn CDAC loads the amplifier more
than its schematic with wire estimates did, so settling is 2 to 7 ns longer
than in the crossings of commit a18deec (26.3 to 34.0 ns then).

6. CPU time
-----------

The plan judges the CPU time of CI by each run's time alone, one testbench at
one corner on an otherwise idle machine, times its count, scaled to the
machine that set the budgets by a reference run (architecture, section 4).
The reference is the converter testbench at tt at commit 07ae319. It takes
182 s on that machine and took 130.1 s here (127.4 s user and 2.7 s system,
``signoff sim`` in a ``git worktree`` of that commit, the machine idle), so
this machine's figures are multiplied by 1.399. Each testbench below ran its
five corners one after another on one thread (``signoff sim ... --corner
tt,ss,ff,sf,fs -j 1``) at commit 3d82416, two such sequences at a time on
eight otherwise idle cores, and a run is the mean of its five. The offset
testbench ran two seeds at ss and two at ff (23.0 and 26.8 s a run). DRC,
LVS and extraction are the seconds of those checks in the clean-clone CI
run, the logic and flow testbenches ran once together alone, and the faults
are estimated from their wall time in that run (19.2 s for the three of the
models configuration side by side, 6.3 s for the core's).

.. list-table::
   :header-rows: 1

   * - Testbench or step
     - Runs
     - A run here (s)
     - A run, reference (s)
     - Budget a run (s)
     - Total, reference (CPU-min)
   * - column
     - 5
     - 261.2
     - 365.4
     - 390
     - 30.4
   * - offset (two seeds at ss, two at ff)
     - 80
     - 24.9
     - 34.9
     - 18
     - 46.5
   * - model (block runs, 17 transistor frames, Icarus)
     - 5
     - 147.6
     - 206.5
     - 210
     - 17.2
   * - converter
     - 5
     - 164.6
     - 230.2
     - 180
     - 19.2
   * - startup
     - 5
     - 89.5
     - 125.1
     - 90
     - 10.4
   * - ripple
     - 5
     - 75.4
     - 105.4
     - 90
     - 8.8
   * - settling
     - 5
     - 33.3
     - 46.6
     - 36
     - 3.9
   * - ota_ac, noise, cdac
     - 15
     - 3.4
     - 4.7
     - 20
     - 1.2
   * - comp_offset, cdac and feedback_cf in their own configurations
     - 15
     - 2.5
     - 3.5
     - 30
     - 0.9
   * - core_ac
     - 5
     - 5.7
     - 7.9
     - 20
     - 0.7
   * - DRC, LVS and extraction of the four drawn blocks
     - 4
     - 17.2
     - 24.0
     - 
     - 1.6
   * - logic and flow (two OpenROAD threads)
     - 1 each
     - 72.3 together
     - 101.1
     - 60 and 180
     - 1.7
   * - faults (three in the models configuration, one in the core's)
     - 4
     - about 60 together
     - about 84
     - 
     - 1.4
   * - Python set-up, build and unit tests
     - 1
     - 28.7
     - 40.1
     - 
     - 0.7
   * - total
     - 
     - 
     - 
     - 
     - 144.5

The whole run is 144.5 CPU minutes against the 160 of the plan. The
clean-clone CI run at commit e9c92d7, with the five configurations side by
side, took 112.2 CPU minutes (110.5 user and 1.7 system) and 16.9 min on 8
cores. That figure is not the measure of the plan, because runs that share
a machine swell each other's time.

Two cuts bring the column and model testbenches within their budgets.

- The column testbench reads four cells a frame (two rise and two fall
  cells), so it runs 26 frames instead of 30, and its transfer frames keep
  the jumps between 0, 8 and 16.
- The column testbench and the model testbench's transistor column run with
  device bypass (``.option bypass=1``), which skips the static cells between
  events. At tt the column testbench went from 461 s to 318 s (30 frames,
  schematic CDAC and comparator) and at ss from 416 s to 300 s, with the
  same read-back and error counts and the power within 0.02 %. The codes
  are the same at ss. At tt k = 0 and 16, which sit on code edges by the
  plan (p = 1.0 and 31.0), read 0 and 31 instead of 1 and 30, and the
  largest code error stays 0.5 LSB. The model's transistor column went from
  183 s to 148 s, and k = 8 and 16, on code edges as well, read one code
  higher (16 and 31).

Bypass moves analog levels by up to about 0.1 %, so no testbench that
measures millivolts uses it. At tt it moved the ripple shifts by up to
0.017 LSB, the model's amplifier offset by 0.16 mV, the settling step by
1.1 mV, the start-up figure by 25 ns and the converter's 15/16 transition by
one 1 mV step. ``set xtrtol=3`` gave the column testbench 11 % at tt with the
same codes, and is not used, because bypass gave more and a looser
truncation tolerance had read wrong codes before (Design failures, 8.10).

The total is met, but the offset, converter, start-up, ripple and settling
testbenches are over their budgets of one run, the offset testbench by a
factor of 1.9 (80 runs, 46.5 CPU minutes against 24). About 7.6 s of each
offset run is the kit's models and the column's netlist being read and the
operating point found, and the rest is the 425 ns frame at reltol 2e-4. The
steps still to come (cell and array rows, the column macro's row and the
power-down rows, 24.5 CPU minutes of the plan) do not fit beside today's
144.5 without a cut, and the offset testbench is the first to address.

7. Model, logic and flow
------------------------

The table below holds the findings met while the model, the logic
testbench and the flow were built, and those of the review of the timing
change in finding 15, which was reviewed as a change to the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 24 42

   * - No.
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - 15
     - The fifth comparison shared its clock edge with the next frame's
       EVAL. The cells' plate steps moved VREF and VREFN through their
       50 ohm sources while the comparator resolved, and a sample 1.3 mV
       above the top decision level read 0 (codes 1 and 30 at k = 0 and
       16, the model 0 and 31)
     - major
     - EVAL rises half a cycle into the frame (12.5 ns), after the
       decision is latched (Design failures, 7.1). The timing table of the
       plan still reads EVAL from 0, and the datasheet's section 4 gives
       the timing as built
     - CI run at commit a18deec: the column testbench reads 0 and 31 at
       k = 0 and 16 at every corner, the model agrees on all 17 codes at
       tt, ff and sf, and at ss and fs differs by one code at k = 8 alone,
       which sits exactly on the MSB level
   * - 16
     - With EVAL at 12.5 ns the settling testbench read the settled level
       at the sample, 2.5 ns after the 60 ns limit, so an output with an
       18 ns time constant read 59.9 ns and passed
     - major
     - the settled level is read 1 ns before EVAL falls (Design failures,
       7.11), and the unit tests hold an 18 ns output to the whole window
     - CI run at commit a18deec: settling 25.9 to 31.0 ns over the
       corners, worst at ss
   * - 17
     - The converter testbench still expected EVAL at the frame start and
       counted its 43 frames as code errors, a figure that no row reads
     - major
     - EVAL is expected 12.5 ns into frame 0 (Design failures, 7.12)
     - CI run at commit a18deec: code_errors 0 at every corner
   * - 18
     - The comparator's offset was read on a rising ramp alone, which took
       its 1.0 mV hysteresis at ff for an offset of +0.5 mV, and the model
       read k = 8 and 16 one code low there
     - minor
     - the ramp rises and falls, the offset is the mean of the two trip
       points, and a run whose decisions are mixed over more than 1 mV
       fails (Design failures, 7.9 and 7.10)
     - CI run at commit a18deec: offset within 0.0002 uV at every corner,
       hysteresis 1.0 mV at ff and under 0.0001 mV elsewhere
   * - 19
     - CMC and CLKC, the clock ANDed with a register, leave the SAR control
       through ports alone, so OpenSTA inferred no gating check on them
     - major
     - a data check on each AND gate holds its enable steady while the
       clock is high (Design failures, 7.5 and 7.6), and every output has
       a 5 ns budget from its clock edge (7.7)
     - CI run at commit a18deec: no routing, DRC or antenna violation,
       setup slack 0.92 ns (slow) and 3.47 ns (fast), hold slack 0.83 ns
       (slow) and 0.18 ns (fast), with a 5 % derate. The placed block
       covers 1996 um2 at 50 % utilization
   * - 20
     - A circuit fault must move a parameter of the model and fail a short
       row, because a fault reruns its row at every corner
     - major
     - one unit of the CDAC's MSB is left out of the generated schematic,
       and the own row cdac_weights holds each bit weight against the
       sampled attenuation to 0.06 LSB, so that five bits stay within the
       0.3 LSB budget of systematic code error. The model reads its bit
       weights from the same testbench
     - CI run at commit a18deec: the row holds 0.002 to 0.015 LSB over
       the corners and reads 0.50 to 0.52 LSB with the fault, about 2 s a
       corner

The corner crossings of section 5 were run again after the timing change of
finding 15, and every row that their testbenches carry was met.

8. Offset in situ and the comparator redesign
---------------------------------------------

The table below holds findings 21 and 22 of the review of the plan for
drawing the comparator, the CDAC and the feedback network. Findings 23 to
25 belong to the drawing of those blocks (section 9).

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 24 42

   * - No.
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - 21
     - The CPU target was below the run of the day before anything more
       was drawn: 166.2 CPU minutes at a18deec, 176.8 on another machine at
       63981dd, against one total of 160
     - blocker
     - the core is simulated from a finger-merged copy of its extraction
       (``layout/merge_fingers.py``, every capacitance kept), the start-up
       testbench simulates 1750 ns instead of its former length, the offset
       testbench runs six decisions a seed, and ``make signoff`` runs the
       core configuration beside the models configuration
     - clean-clone CI run at commit affc4bd with every testbench's time
       (section 6): 187.7 CPU minutes and 26.6 min on 8 cores, over the 160
       CPU minutes; this machine runs the unchanged converter deck 1.56
       times slower than the one that measured a18deec. Not met, and open
   * - 22
     - The offset testbench searched a second comparator through a stiff
       source with the column comparator unclocked, so the kickback into the
       CDAC's top plates and its mismatch were never seen, and the
       converter with mismatch placed the 15/16 transition with a sigma of
       0.177 LSB at ff
     - major
     - the offset testbench clocks the column's own comparator on the
       sampled top plates and searches them through two 5 fF bench
       capacitors (Design failures, 8.1), and the comparator is redesigned
       for its in-situ share (8.1 and 8.2 below)
     - CI run at commit affc4bd, offset testbench with the redesigned
       comparator, 40 seeds: offset sigma 0.081 LSB at ff and 0.072 LSB at
       ss against the 0.2 of the row, of which the comparator's share is
       0.061 and 0.050 LSB, a 0.768 to 0.775 (ff) and 0.821 to 0.828 (ss),
       MSB common mode 0.491 to 0.503 V (ff) and 0.463 to 0.475 V (ss). The
       converter testbench, which holds the comparator, reads no code error
       and the 15/16 transition within 0.5 mV at every corner. The testbench
       is run again once the comparator is drawn

8.1 What sets the comparator's share
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The in-situ offset testbench gave the comparator of the first review
0.135 LSB of a 0.143 LSB offset sigma at ff (40 seeds, commit e9d7770). Its
parts were found from single runs of the seed-1 deck of that testbench at
ff with mismatch off, the search refined to 0.25 mV (nine decisions), and a
DC source of 5 to 40 mV, of both signs, in series with one gate at a time,
or one kickback resistor 5 % longer and shorter. A device's share is its
sensitivity times the kit's threshold sigma, the model's matching constant
over sqrt(W L), times the geometry factor by which the kit scales the whole
threshold shift of nfet_01v8, times sqrt(2) for the matched pair. The
resistor's sigma is that of its body and its contact head in the kit's
model. These runs were made on a copy of the deck outside the project, and
no make target repeats them.

.. list-table::
   :header-rows: 1

   * - Device pair
     - Before: size (um)
     - Sigma each
     - Share (LSB)
     - After: size (um)
     - Sigma each
     - Share (LSB)
   * - input pair M1, M2
     - lvt 24/1
     - 2.22 mV
     - 0.068
     - regular Vt 68/0.35
     - 1.20 mV
     - 0.043
   * - latch PMOS M3, M4
     - lvt 4/0.5
     - 7.70 mV
     - 0.074
     - lvt 8/0.5
     - 5.45 mV
     - 0.030
   * - latch NMOS M5, M6
     - 2/0.3
     - 6.20 mV
     - 0.107
     - 4/0.5
     - 2.80 mV
     - 0.010
   * - reset of XA, XB (MR1, MR2)
     - 0.5/0.15
     - 44.2 mV
     - 0.121
     - 1/0.3
     - 10.6 mV
     - 0.000
   * - reset of OA, OB (MR3, MR4)
     - 0.5/0.15
     - 44.2 mV
     - 0.005
     - 0.5/0.15
     - 44.2 mV
     - 0.000
   * - kickback resistors RP, RN
     - 0.35 x 9.2
     - 1.27 %
     - 0.034
     - 1.41 x 42.6
     - 0.28 %
     - 0.013
   * - sum of squares
     -
     -
     - 0.193
     -
     -
     - 0.055
   * - 40 seeds at ff
     -
     -
     - 0.135
     -
     -
     - 0.052

For the final comparator the linear sum and the 40 seeds agree; for the
first one the sum reads 40 % high, so only its ranking was used: the
reset switches of XA and XB and the latch devices set the share, not the
input pair. Mismatch on MR1 and MR2 alone gave 0.115 LSB over 16 seeds.
Four causes stand out.

- The lvt PMOS matches 1.9 times worse than the regular-Vt PMOS in the
  kit's model (10.89 against 5.856 mV um), in the pair and in the latch.
- The integration gain before the latch takes over is the pair's gm/ID
  times the swing of XA and XB that turns the latch PMOS on. The lvt pair
  leaves saturation once X passes about 0.95 V (its gate near 0.5 V plus
  its threshold), while a regular-Vt pair stays saturated until X passes
  about 1.5 V, so the
  latch devices' sensitivities fall three to ten times behind it.
- The kit scales the whole threshold shift of nfet_01v8, mismatch
  included, by (0.008 * 8 / L + 0.992) (0.035 * 7 / W + 0.965)
  (0.001 * 56 / (W L) + 0.999), 3.6 times for the 0.5/0.15 reset switches.
  Their turn-off edge starts the integration.
- The gate kick current flows through RP and RN while the latch decides,
  so each 1 % of their mismatch moves the trip by about 0.9 mV at the top
  plates.

8.2 Attempts
~~~~~~~~~~~~

Each attempt ran the offset testbench at ff over 40 seeds, on a copy of
``signoff/quacol.toml`` that takes the attempt's comparator netlist, at
commit e9d7770. The decision time is the converter testbench's largest
time from a CLKC edge to a latch split of half the supply over its 235
decisions at ss, within the 12.5 ns of the CLKC pulse. a is the one-LSB
DAC step at the top plates over its ideal size, and the common mode is that
of the top plates before the MSB trial's CLKC edge; both are given as the
range over the seeds.

.. list-table::
   :header-rows: 1
   :widths: 4 36 10 10 9 9 9 13

   * - No.
     - Comparator
     - a
     - MSB common mode (V)
     - Comparator share (LSB)
     - Offset sigma (LSB)
     - Decision at ss (ns)
     - Result
   * - 0
     - first review: lvt pair 24/1, lvt latch PMOS 4/0.5, latch NMOS
       2/0.3, reset switches 0.5/0.15, 0.35 um resistors
     - 0.805 to 0.812
     - 0.474 to 0.486
     - 0.135
     - 0.143
     - 1.19
     - share over 0.08
   * - 1
     - regular-Vt pair and latch PMOS, sizes as before
     - 0.769 to 0.777
     - 0.477 to 0.490
     - 0.098
     - 0.111
     - 10.76
     - share over 0.08; the latch barely regenerates at ss (Design
       failures, 8.7)
   * - 2
     - as 1, resistors 1.41 um wide and 42.6 um long
     - 0.758 to 0.765
     - 0.483 to 0.495
     - 0.079
     - 0.095
     - 11.04
     - share met, decision time 88 % of the pulse
   * - 3
     - regular-Vt pair 48/0.5, lvt latch PMOS 8/1, latch NMOS 4/0.3,
       reset switches 1/0.15, wide resistors
     - 0.760 to 0.767
     - 0.484 to 0.496
     - 0.178
     - 0.192
     - 4.51
     - the latch NMOS decide (Design failures, 8.8)
   * - 4
     - regular-Vt pair 68/0.35, lvt latch PMOS 8/0.5, latch NMOS 4/0.5,
       reset switches 1/0.3, wide resistors
     - 0.743 to 0.750
     - 0.493 to 0.505
     - 0.052
     - 0.073
     - 3.16
     - share met; the CDAC's bit-weight error 0.076 LSB at ff against
       its 0.06 (Design failures, 8.9)
   * - 5
     - as 4, with the tail held at VSS in reset (MRT, 1/0.15)
     - 0.768 to 0.775
     - 0.491 to 0.503
     - 0.052
     - 0.074
     - 3.72
     - kept: share met, bit-weight error 0.003 LSB at ff

Attempt 5 is the comparator of ``xschem/quacol_comp.sch``. Its input pair
sits at IF 0.3 at tt and 1.3 at ff over the first nanosecond of
evaluation, gm/ID 16 /V at tt (a 400 fF load standing in for each top
plate). The kickback is smaller as well: in the seed-1 deck at ff with
mismatch off, each CLKC edge lifts the top plates' common mode by 0.23 V,
against 0.33 V with the first comparator (0.21 V in attempt 4), as the
regular-Vt pair forms less channel charge at the same gate voltage. The
wider pair, whose overlap capacitance grows with W, and the wider resistors
lower a from 0.81 to 0.77, which the share at the ADC input includes.

In the CI run at commit affc4bd the redesigned comparator's share reads
0.061 LSB at ff and 0.050 LSB at ss. Its schematic orders the devices
differently from the attempt's netlist, in which the tail switch was added
last, so each seed draws other mismatch values, and 40 seeds leave a sigma
uncertain by about 11 %. The converter testbench's longest decision is
1.93 ns at tt, 3.72 ns at ss and 4.81 ns at sf, within the 12.5 ns CLKC
pulse. The bit-weight error of the CDAC with this comparator on its top
plates is 0.0018 to 0.0029 LSB over the corners.

One change in the codes comes with the comparator. k = 0, 8 and 16 sit on
code edges by the plan, the outer two with the amplifier's output 1.3 mV
beyond them. With the first comparator the column read 0 and 31 for k = 0
and 16 at every corner; with the redesigned one it reads 1 and 30 at every
corner but sf, so the 0/1 and 30/31 transitions lie more than 1.3 mV
further out than their ideal levels, while the 15/16 transition stays within
0.5 mV.
The largest code error stays 0.5 LSB, and the model, whose comparator has
one offset for every decision, now differs from the transistor frames by one
code at every corner, within the model row's 1 LSB. Why the outer decisions
move was not run down in this step.

9. Drawing the comparator, CDAC and feedback network
----------------------------------------------------

The comparator, the CDAC and the feedback network are drawn by
``layout/quacol_comp.tcl``, ``layout/quacol_cdac.tcl`` and
``layout/quacol_feedback.tcl``, and each has its own configuration with one
row on the block alone. The table below holds findings 23 to 25 of the
review of that plan.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 24 42

   * - No.
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - 23
     - Matching layouts add the parasitics that the tight rows see: a
       bottom-plate route under a top-plate strap couples about 0.15 fF
       into a 10 fF unit against a weight row of 0.06 LSB, and input straps
       over same-side output plates subtract from the net Cf
     - major
     - the CDAC spreads only bits 4 and 3 (a checkerboard and the rows
       between it), keeps its bottom-plate tracks below the plates with a
       VSS shield under the capacitor edge and no crossing of top-plate
       metal, and mirrors its halves; the feedback network mirrors its
       sides, gives every unit eight unit neighbours and keeps each input's
       straps off its own side's output plates. The feedback row is the net
       Cf of each side against 17 drawn units, within -1.1 to +1.7 %
     - CI run at commit e9c92d7, every block from its extraction:
       cdac_weights 0.0049 to 0.0063 LSB over the five corners (0.0018 to
       0.0029 on the schematic at affc4bd), the same in the CDAC's own
       configuration; feedback_cf +1.04 to +1.45 % (ss and ff), with
       less than 1 aF from each input to its own side's output;
       charge_gain 92.56 to 92.99 mV (93.88 to 93.95 at affc4bd), the
       1.2 % being the network's top-plate straps, via pads and switches
       (Design failures, 9.3)
   * - 24
     - Schematics still simulated where the notes cannot show them: the
       model testbench lacked the feedback network, its deck assembly kept
       any subcircuit that the sign-off netlist did not define, and core_ac
       held the CDAC and the feedback network as schematics
     - major
     - every drawn block is listed by its layout in every configuration
       whose testbench holds it (``quacol.toml``, ``quacol_core.toml``, and
       the comparator in ``quacol_cdac.toml``), the model testbench's
       ``cell`` key lists all four, and its deck assembly fails on a drawn
       block that ``$SIGNOFF_NETLIST`` does not define
     - CI run at commit e9c92d7: the notes of every row of
       ``signoff/quacol.toml`` name only ``quacol_cell`` and the kit's
       buffers as simulated from a netlist, the model testbench included;
       ``test_assemble_drawn_block_missing_from_the_netlist_fails`` and
       ``test_model_lists_every_drawn_block_of_the_configuration`` in
       ``tests/test_model_decks.py``
   * - 25
     - LVS cannot see matching, and the two circuit faults were edits of a
       generator and of a SPICE level, which change nothing that the models
       configuration simulates once the blocks are drawn
     - minor
     - each circuit fault is one slip in a layout script that still
       builds: one bit-4 unit of the P half left off its track's via list,
       and one BLP unit's bottom plate on OUTP. The placement tests read the
       scripts' tables and check each spread bit's centroid, the dummy ring,
       the mirrored halves and sides, the comparator's common centroid and
       its mirrored pairs. A slip that signoff's match refuses never
       reaches a row of a merged extraction, so the CDAC and the feedback
       network draw one finger a device and are simulated from signoff's
       own extraction (Design failures, 9.1)
     - CI run at commit e9c92d7: cdac_msb_unit_open fails cdac_weights
       with 0.281 to 0.288 LSB, feedback_unit_on_own_output fails
       charge_gain with 98.26 to 98.75 mV, the core's swapped input
       fingers fail LVS and the SAR fault fails the logic testbench (4555
       failures), each passing without its patch;
       ``tests/test_cdac_layout.py``, ``tests/test_feedback_layout.py`` and
       ``tests/test_comp_layout.py``

9.1 Rows of the three blocks
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each block's own row takes a share of a budget of architecture, section 4,
and its derivation stands beside the row in the block's limits file.

=================  ================================  ================  =====================  ===========
Block              Row                               Limit             CI run at e9c92d7      Testbench
=================  ================================  ================  =====================  ===========
quacol_comp        systematic trip point             within 2.1 mV     -0.125 to 0 mV         comp_offset
quacol_cdac        largest bit-weight error          at most 0.06 LSB  0.0049 to 0.0063 LSB   cdac
quacol_feedback    net Cf against 17 drawn units     -1.1 to +1.7 %    +1.04 to +1.45 %       feedback_cf
=================  ================================  ================  =====================  ===========

The comparator's trip point is read on a ramp of 0.25 mV a decision, so
its figure resolves 0.125 mV. The comparator takes half of the
msb_threshold row's 5 mV at the ADC input, 2.1 mV at its own input after
the CDAC's attenuation. The CDAC's row is the models configuration's
cdac_weights row on the drawn CDAC alone.

Magic adds 1.04 fF between the plates of every drawn 3 x 3 unit, on top of
the kit's model (Design failures, 9.2). The cells will be drawn with the
same unit, so their schematic, the bitline loads of the loop testbenches and
the feedback row's reference unit carry the same 1.04 fF, and the charge
gain compares like with like until the cells are drawn.

With the drawn blocks the offset sigma of 40 seeds reads 0.082 LSB at ff and
0.071 LSB at ss (0.081 and 0.072 at affc4bd). The comparator's share is
0.055 and 0.040 LSB, the amplifier's 0.051 and 0.053, and the DAC step
reaches the top plates scaled by a = 0.758 to 0.763 at ff and 0.811 to
0.815 at ss. The drawn top plates lower a from about 0.77 to 0.76 at ff.
Each seed draws other mismatch values than on the schematic, because the
extracted devices come in another order.

The start-up testbench judged the common mode at every falling clock edge.
With the drawn CDAC, the common mode dips 11.0 mV at ff and 11.6 mV at fs
25 ns after EVAL rises, when the CDAC's bottom plates rejoin the outputs,
and is back within 3 mV of VREF by the sample. That dip recurred in every
frame, so at fs the figure read 1250 ns only because the run ended one
clock edge after the last dip, and the measurement took a last sample
inside the window for settled. The common mode is now judged outside each
evaluation's settling window (60 ns from EVAL, the settling row's limit),
over at least a frame to the end of the run, and the dip is printed apart
(cm_kick_mv, 3.4 to 11.6 mV). The figure reads 25 to 175 ns.

k = 1 reads 2 or 3, and k = 15 reads 28 or 29. With the charge gain g of
92.56 to 92.99 mV a step of k (CI run at e9c92d7), k = 1 lies at
16 - 7 g / 50 mV = 2.98 to 3.04 LSB and k = 15 at 16 + 7 g / 50 mV = 28.96
to 29.02 LSB, each within 0.05 LSB of its code edge, 3 or 29. The 40-seed
offset sigma of the same run, 0.071 to 0.082 LSB, is larger, so a die can
read either code at any corner. k = 0 reads 1 and k = 16 reads 30 at every corner, and k = 8
reads 15 or 16. The model testbench's transistor column and the model
differ by one code at most at every corner.
