.. ---------------------------------------------------------------------------
.. failures.rst   Design failures met while building the column
.. ---------------------------------------------------------------------------

Design failures
===============

Each failure below was met while the first cut of the column was built. It is
kept with its cause and the fix, so that the same mistake is not made twice.

1. Sizing and device fits
-------------------------

1.1 Plain ngspice disagreed with signoff on on-resistance
   A switch read 5.2 kOhm in a plain ngspice run and 3.6 kOhm under
   ``signoff sim``. The kit's models need ``set ngbehavior=hsa``, which signoff
   sets and plain ngspice does not. The sizing sweeps now write a
   ``.spiceinit`` with that setting beside their decks. The refit moved the
   fitted values by less than 4 %.

1.2 The IF = 1 point gave nonsense for the PMOS devices
   Taking Ispec at the drain current where gm/ID falls to 0.618 of its peak gave
   Ispec near 0.1 nA and VGS(IF = 1) of 0.26 V for pfet_01v8, because of a
   subthreshold hump in the models. The fit is now a least-squares fit of the
   gm/ID(IF) curve over IF 0.1 to 10, started from the last peak of gm/ID. A
   search over two decades then clipped pfet_01v8_lvt at ss, L = 2 um, so the
   search spans three decades.

2. Unit cell and array
----------------------

2.1 Bitline charge read 5 to 7 % low
   Integrating the source current with ``meas integ`` at a 1 ns maximum step
   gave 14.7 fC for a cell charge of 15.9 fC. The array testbench now copies each
   bitline current onto a 1 pF capacitor with a current-controlled source, so
   the simulator integrates the charge with its own method.

2.2 A comparison in ``let`` wrote a file
   ngspice takes ``>`` in ``let x = a > b`` as output redirection, so ``x`` was
   set to ``a`` and a file named ``b`` appeared. Comparisons use ``gt`` and
   ``lt``.

2.3 Latch checks at the wrong instant
   The first latch check fell at 165 ns, during the second write of cell 0, and
   counted an error that was not there. It was moved to 158 ns. A "not found"
   value of -1 then tripped on a real latch node of -27 uV, so the sentinel is
   now -99.

2.4 Latches start metastable
   At the operating point every latch sits at Q = QB = 0.83 V. A write clears
   it, so every testbench writes the weights before it computes.

2.5 The first cell was too large to simulate
   The plate drivers were first built as transmission gates with
   break-before-make gating, 54 transistors a cell, because an nfet_01v8_lvt
   switch alone climbs from 17 kOhm um at 0.8 V to 433 kOhm um at 0.9 V at ss,
   -40 C, 1.62 V. The array was then 864 transistors and its testbench took
   53.5 s of CPU for 1 us at tt. The plates only ever sit at 0 V or 0.8 V, so
   the cell was cut to 28 transistors with lvt NMOS switches. The array
   testbench now takes 21.9 s at tt, and the worst switch is 2.88 kOhm at ss,
   -40 C, 1.62 V (cell_ron).

2.6 Reference charge at the end of evaluation
   With evenly sized select gates, 103 fC passed through each plate while its
   idle and drive switches conducted together at the end of EVAL (ss, 1.62 V).
   In a fall cell the plate is at 0 V, so the idle switch turns on once SPB
   passes about 0.45 V, while the inverter holds SP high until SPB reaches its
   own switching point. A minimum select NAND pull-up and a 1.26 um inverter
   NMOS bring it to 40 to 50 fC (cell_ron, all corners), about 4 uA from VREF
   at 5 MS/s. The sample is taken 12.5 ns before EVAL ends, so the result does
   not see it.

2.7 Writing every cell at once failed
   The first settling and start-up testbenches raised all sixteen word lines
   together. Sixteen latches then fought one ebufn_2 write driver, the write
   bitline stayed at 33 mV, and the latches kept whatever state they had.
   One array of the settling testbench happened to resolve to 1 and the other
   to 0, so one amplifier stepped to +0.75 V and the other to -0.75 V. The
   write port writes one word at a time, and so do the testbenches now.

3. Charge amplifier core
------------------------

3.1 Output common mode 12 to 14 mV low
   The replica that sets the CMFB's reference level used single-finger or
   narrow devices, which fell into other model bins than the OTA's devices
   and carried 5 to 17 % other current. The replica now uses the OTA's own
   finger width with nf of 2 or more, and the error is under 2.5 mV.

3.2 CMFB charge injection in evaluation
   Sharing the CMFB capacitors while CMC was high left the charge of the last
   refresh on VCMC, and the common mode in evaluation sat 7 to 11 mV high. The
   capacitors now share while CMC is low and refresh while it is high, through
   transmission gates, and the error is under 1 mV.

3.3 Gain 4 dB lower in evaluation than in reset
   The floating bitline closes a loop through the input pair's Cgd into the
   folding node. A smaller input pair and cascodes at L = 0.5 um cut the gap to
   1.6 dB.

3.4 Feedback factor read from the wrong injection
   The feedback factor taken from the voltage-injection run read 0.26 instead
   of 0.37, because the OTA's reverse path distorts it. It is taken from the
   current-injection run.

3.5 Phase margin in reset
   At a feedback factor of 1 the reset loop crosses over 3.6 times higher than
   in evaluation, and the folding pole first left 66 degrees. The tail current
   was raised to 70 uA, the folding-node capacitance cut and its wire load
   counted, which gives 67.8 to 69.5 degrees.

3.6 Output stack at full swing
   With the outputs at 0.425 V and 1.175 V, hot and at 1.62 V, the gain fell to
   41 to 44 dB. The PMOS source and NMOS sink were given about 0.22 V of
   VDS and the NMOS cascode twice the width, which gives 50 to 53 dB.

3.7 No operating point for the noise analysis
   The .noise operating point did not converge with the default iteration
   limit. The testbench raises itl1 to 1000 and checks the operating point and
   the result for nan and zero.

4. Conversion
-------------

4.1 Comparator input common mode
   The comparator was first planned with its input near VREF. During
   conversion the bottom plates switch between 0 and 0.8 V, so the top plates
   sit near VREF - a VREF / 2, about 0.45 V, where an NMOS pair is
   subthreshold at ss, -40 C. The StrongARM has a PMOS lvt input pair, and its
   outputs rest low, so the set-reset latch is made of NOR gates.

4.2 Kickback at ss
   Codes 0 and 31 read 1 and 30 at ss. The comparator's tail step kicked the
   top plates by about 0.1 V faster than the bottom-plate drivers could hold
   them, and since VREF is driven through weaker transmission gates than
   VREFN, the kick left a 20 mV differential error at the LSB decision. A
   10 kOhm poly resistor (res_high_po_0p35) in series with each comparator
   input slows the kick. It scales the input by about 0.75 without changing
   its sign.

4.3 Comparator offset after the resistors
   With the series resistors in, the latch devices mattered more and the
   offset grew to 4.2 mV at the top plates. Larger latch devices (4/0.5 PMOS,
   2/0.3 NMOS) bring it to 3.2 mV, 0.074 LSB at the ADC input.

4.4 Lost accumulators in the switch sweep
   Vectors defined after an ``op`` were lost when the next ``op`` made a new
   plot. They are defined before the first analysis.

4.5 Negative inputs garbled
   ``compose`` parsed "775 -725" as a subtraction, which garbled the expected
   codes of the converter testbench. Each frame's input is computed from its
   index.

4.6 Race in the logic testbench
   The RST and EVAL checks raced within one time step. They check 1 ns after
   the edge.

5. Testbench run time
---------------------

5.1 A small time step forced on every run
   ``tran 0.1n`` also sets the largest internal step to 0.1 ns. The converter
   testbench took 6.5 min with it and 3.5 min with ``tran 1n``, and the
   settling testbench went from 9.2 to 4.3 min with a 1 ns largest step.

5.2 The column testbench is slow
   One column with its SAR control takes about 110 s of CPU for each
   microsecond with gear integration and 80 s with the trapezoidal method.
   The column testbench was cut from 44 to 38 frames (the rewrite of the
   weights moved into the reset phases of the read-back frames), and all
   column testbenches use the trapezoidal method.

5.3 The ripple testbenches ran out of memory
   The first ripple testbench put eleven copies of the column in one deck,
   and the phase sweep ten. One copy of the column with its sources peaks
   at about 0.6 GB in ngspice, and the runs grew to 3.5 GB and more, and seven sweep runs side by side were ended by the
   kernel's out-of-memory killer. Both decks now hold one column and run
   one transient a case, setting the case with ``alterparam`` and
   ``reset``, and each case writes its own waveform file. A run stays at
   0.6 GB, and a case takes about 11 s of CPU at tt.

5.4 A negative polarity read as a difference
   The first case table of the ripple decks wrote a falling edge as -1, and
   ``compose`` read "1 -1" as a difference, as in 4.5, so the table was four
   entries short and the last cases had no parameters. The polarity is a
   0/1 flag, negative leads are written in parentheses, and a unit test
   checks each deck's table against the cases that the measurement reads.

5.5 Testbenches still over their budgets after the cuts
   With the drawn core coming, the column testbench took 716 s at tt and
   the settling testbench 202 s, against budgets of 360 s and 40 s. The
   transient testbenches now use ngspice's KLU solver, which gave the same
   codes and figures in 23 to 55 % less time (column 549 s, ripple 79 s
   instead of 175 s). The converter testbench keeps the default solver,
   because with KLU and gear integration it ran past its 10-minute limit
   at tt, where it takes about 150 s without. The column testbench reads two cells a frame, a rise
   cell and the fall cell eight above it, so 8 read-back frames replace 16
   and the run is 6.8 us long. The settling testbench starts its weights
   and its core from ``.ic`` lines, leaves reset at 100 ns and stops after
   the k = 16 sample, and its second, bare copy of the array and core was
   dropped. Both runs at tt on the schematic: column 397 s, settling 35 s.

6. Drawn core
-------------

6.1 The top cell named after its path
   Magic's ``save`` with a path renames the cell in memory to that path, so
   a GDS written afterwards had no cell of the expected name. The layout
   script writes the GDS and saves no ``.mag`` file.

6.2 Generator boxes do not start at the diffusion
   The kit's device generator places a device's diffusion away from its
   cell's corner, by amounts that depend on the side of the gate contact
   and, for a pfet, on its nwell margin. Each block places fingers by the
   corner or centre of their diffusion, with these offsets written out.

6.3 Fingers are joined by nothing
   With nf above 1 the generator joins neither sources, drains nor gates,
   and with its default via coverage it puts a full-height metal1 strip on
   every diffusion. Those strips added about 0.5 fF between neighbours, and
   the folding node FN first read 19 fF. The OTA's strips carry contacts
   only where a track crosses them.

6.4 Folding-node tracks side by side
   FN and FP ran on neighbouring tracks and coupled 1.75 fF, which counts
   twice for a differential signal. They were moved apart, and the output
   tracks moved above the load strip. FN and FP now carry 4.6 and 4.9 fF of
   routing each, on top of about 11 fF between the contacts of their
   thirteen diffusions.

6.5 Outputs shorted in LVS
   A stub that evens out the length of the OUTP column got a via2 onto the
   OUTN cascode track. The stub is drawn without a via.

6.6 Half-height contacts on the load strip
   Contacts over half the diffusion height would have cut FN and FP by
   about 4 fF, but failed the minimum local-interconnect area where the
   existing contacts fell outside them. The load strip keeps full contacts,
   whose source and drain resistance the capacitance-only extraction would
   not have shown either.

6.7 Metal spacing to capacitor plates
   Metal3 within 0.4 um of a plate wider than 3 um fails even where the
   plate's own riser is beside it (met3.3d), and other metal3 must keep
   1.34 um from capm. The CMFB's capacitor pitch grew to 9.26 um.

6.8 Via1 enclosure at stub ends
   Gate and output stubs that ended flush with their via1 left metal1
   without its 0.03 um overlap on one side, 96 errors. Each stub reaches
   0.05 um past its via.

6.9 Uneven coupling of VCMC
   In the first CMFB drawing VCMC coupled 3.28 fF to OUTN and 2.96 fF to
   OUTP, because the OUTN risers reached higher tracks. Both risers of a
   pair now reach the same height, which gives 3.22 and 3.32 fF.

6.10 OTA gain read 59.3 dB on the extracted core
   On the extracted core the evaluation-phase gain, taken as T / beta at the
   break between the core and its feedback network, fell from 67.8 to
   59.3 dB while the reset-phase gain stayed at 69.4 dB. About 0.8 fF from
   each input to the opposite output, and 0.15 to 0.25 fF to the same-side
   output, form a local feedback loop inside the drawn cell that the break
   leaves closed, and with the input node floating in evaluation it takes
   a factor of 1 + A beta_local off T. The input and common-mode-gate ports
   now stop below the channel, so that no output track crosses them (T /
   beta 61.1 dB), and the OTA gain is read as its differential output over
   its differential input with the loop opened, which gives 69.4 dB in both
   phases, 69.5 dB on the schematic. The 1.6 dB between evaluation and reset
   of failure 3.3 was the same effect, through the input pair's Cgd.

7. Model, logic and flow
------------------------

7.1 LSB decision disturbed by the next evaluation
   The model's codes at k = 0 and 16 were 0 and 31, the transistors' 1 and
   30, although the two sampled outputs agreed within 0.03 mV. EVAL rose on
   the rising edge that also clocks the fifth comparison. The cells' plate
   steps pulled VREF down 19 mV and VREFN up 85 mV through their 50 ohm
   sources for about 1 ns, and the CDAC's top-plate difference swung from
   +1.0 to +53 mV and then to -6.4 mV while the comparator resolved, so a
   sample 1.3 mV above the top decision level read 0. EVAL now rises half
   a cycle into the frame (12.5 ns), after the decision has been latched.

7.2 Dot product miscounted in Icarus
   Icarus 13 returned wrong counts for ``$countones`` of an expression such
   as ``weight & act`` (10 for 16'h0003, 21 for 16 ones). The model and the
   logic testbench count the products in a loop.

7.3 Parameter file read into the wrong variable
   A ``case`` on a string in Icarus assigned every value of the parameter
   file to ``vref``, and vvp printed "%cmp/u operand width mismatch" but
   exited 0. The model compares names one by one, and the model testbench
   fails on any error or warning line in vvp's output.

7.4 Cf read 0.13 % low
   Cf taken from the feedback network alone (337.4 fF) put the model's
   Vod(16) 1 mV above the transistors. Coupling between the inputs and
   outputs inside the drawn core adds to Cf, as in failure 6.10. Cf is now
   measured on a second amplifier with its ports held (337.8 fF), and the
   model's Vod agrees within 0.03 mV at tt.

7.5 No gating check on CMC and CLKC
   OpenSTA infers a clock-gating check only where the gated clock reaches a
   register pin, and CMC and CLKC leave the block through ports alone. The
   constraints set a data check on each AND gate instead. Data checks are
   zero-cycle by default, so multicycles of 1 (setup) and -1 (hold) pair
   each enable with the next rising edge and with its own falling edge.

7.6 Generated clocks hid the output checks
   Generated clocks declared on the CMC and CLKC ports removed every data
   path to those ports from the timing report. They were dropped in favour
   of the gate checks of 7.5.

7.7 CMC output 0.28 ns late at the slow corner
   A 2.5 ns output budget was missed by the dfstp clock-to-Q (1.15 ns) and
   the clock tree (0.94 ns). The budget is 5 ns, which leaves 7.5 ns
   between phases at the column, and the comparator's input delay was
   moved to match.

7.8 Synthesis without a clock period
   The flow reads the period from the constraints with sed, from ``set
   clk_period`` or ``-period`` followed by a number, so ``-period $period``
   left ABC without one. The constraints name the variable ``clk_period``.

7.9 Comparator trip point unread at fs
   The model testbench stopped at fs because the comparator's decisions on
   its 0.25 mV ramp steps read 0, 1, 0, 1 around zero (at -0.125 and
   +0.125 mV), and the measurement took more than one turn as a broken
   comparator. Within a fraction of a millivolt of its trip point the
   latch, which carries no noise in the transient, can decide either way
   from one step to the next. The trip point is now placed where a clean
   turn with the same number of zeros would be, and a run whose decisions
   stay mixed over more than 1 mV (0.02 LSB) still fails.

7.10 Comparator hysteresis taken for its offset
   At ff the model read a comparator offset of +0.50 mV and gave codes 15
   and 30 at k = 8 and 16, one below the transistors. The trip point of a
   falling ramp at ff is -0.50 mV, so the latch, which keeps a trace of its
   last decisions, trips late in the direction of the ramp, and a rising
   ramp alone reads that as offset. The comparator's ramp now rises and
   falls, the offset is the mean of the two trip points, and the
   hysteresis (1.0 mV at ff) is printed beside it. The model at ff then
   agrees with the transistors on all 17 codes.

7.11 Settling read against the sample
   Once EVAL rose at 12.5 ns the settling testbench read the settled level
   at the sample, 62.5 ns after EVAL and only 2.5 ns beyond the 60 ns
   limit, so a single-pole output with an 18 ns time constant, still 3.1 %
   of its step away at the sample, read 59.9 ns and passed. The settled
   level is now read 1 ns before EVAL falls, 12.5 ns after the sample, and
   the same output reads 62.5 ns, the whole window, and fails.

7.12 Converter frames counted as errors
   The converter testbench checked that the first EVAL rises at the start
   of frame 0 and, when it did not, counted all 43 frames as code errors,
   a figure that no row reads. It now expects EVAL half a cycle into the
   frame and reads 0 code errors at tt.

8. In-situ offset, comparator redesign and CI time
--------------------------------------------------

8.1 The offset read off the top plates
   The offset testbench searched a second comparator through a 50 ohm source
   at a fixed common mode, with the column comparator unclocked, and gave
   the comparator 0.156 LSB at ff. Clocked on the CDAC's sampled top plates,
   with its kickback, the same comparator reads 0.135 LSB of a 0.143 LSB
   offset at ff, and each CLKC edge lifts the top plates' common mode by
   0.33 V there. The offset testbench now runs the column's own comparator
   in situ and searches the top plates through two 5 fF bench capacitors.

8.2 The search bracket read 2.01 mV against 2 mV
   The search's last step is 2 mV at the top plates only nominally: it is a
   charge through a bench capacitor, so its size follows the plates'
   capacitance, and a few seeds left 2.01 mV between their opposite
   decisions and failed a 2 mV check. The check allows 3 mV, and 5 mV of
   overlap for a decision that remembers the one before it.

8.3 An extraction that did not yet exist
   ``signoff extract`` reads the whole configuration first and refused the
   core's configuration while its ``extracted`` file, the finger-merged
   netlist that the extraction itself feeds, was missing. The Makefile
   clears that entry with ``-D`` for the extraction run.

8.4 A column plan with no data at its end
   A trial plan of the column testbench stopped at the instant of its last
   code sample, and the last code read no data. The plan stops 25 ns after
   its last sample.

8.5 The kickback resistors' mismatch
   The 0.35 um wide RP and RN carry the gate kick current while the latch
   decides, so each 1 % of their mismatch moves the trip point by about
   0.9 mV at the top plates, and the kit gives each 1.3 % (its body and
   its contact head). That was 0.034 to 0.046 LSB of the comparator's share.
   They are now 1.41 um wide and 42.6 um long, 0.3 %, for the same
   10 kOhm.

8.6 Reset switches with 44 mV of threshold sigma
   The kit scales the whole threshold shift of nfet_01v8, mismatch
   included, by factors in 1/L, 1/W and 1/(WL), 3.6 times at 0.5/0.15, so
   the 0.5/0.15 reset switches of XA and XB had 44 mV of sigma. Their
   turn-off edge starts the integration, and they gave 0.12 LSB alone
   (16 seeds of mismatch on those two only). They are 1/0.3.

8.7 Regular-Vt latch PMOS too slow at ss
   With regular-Vt PMOS in the latch the integration gain rose and the
   latch devices' share fell, but at ss, -40 C those PMOS sit below their
   threshold at mid-rail, only the NMOS regenerate, and a decision took
   10.8 ns of the 12.5 ns CLKC pulse in the converter testbench. The
   latch PMOS are lvt again.

8.8 Long lvt latch PMOS gave the NMOS the decision
   lvt latch PMOS of 8/1 with a regular-Vt pair passed the difference of
   X too weakly to the outputs, the latch NMOS decided, and the comparator's
   share rose to 0.178 LSB. At 8/0.5 the PMOS carry it and the share is
   0.052 LSB.

8.9 A floating tail bent the DAC
   With the regular-Vt pair the tail floated in reset at the pair's
   threshold above the top plates, so the pair's gate load changed with
   the plate voltage, and the CDAC's bit-weight error read 0.076 LSB at ff
   against the 0.06 of its row. An NMOS switch now holds the tail at VSS
   in reset, the pair is off and its load linear, and the error is
   0.003 LSB at ff.

8.10 Codes wrong with the analog truncation tolerance
   ngspice lowers trtol from 7 to 1 in every deck that holds XSPICE
   devices, so the column, converter, settling and start-up testbenches
   take more time steps than the analog-only decks. Restoring 7 with
   ``set xtrtol=7`` made the column testbench 36 % faster at tt, but it read
   k = 1 and 7 as 3 and 13, and the converter testbench lost its 15/16
   transition. The decks keep trtol 1.

9. Comparator, CDAC and feedback network drawn
----------------------------------------------

9.1 A slip in a merged extraction never reaches a row
   A layout slip planted in the core and extracted by the project, then
   merged and given to the models configuration as its ``extracted``
   netlist, was refused as "not an extraction of this cell", so the row
   gave no value and the fault counted as no catch. signoff matches a given
   netlist against the schematic, and Magic's own extraction is matched by
   nobody in that configuration. The CDAC and the feedback network, which
   carry the two circuit faults, draw every device as one finger and are
   simulated from signoff's own extraction, which needs no merge.

9.2 Charge gain 88.2 mV with the feedback network drawn
   Magic adds 1.04 fF between the plates of every drawn 3 x 3 unit, on top
   of the kit's model, whose perimeter term already holds that edge. The
   drawn Cf rose 17.7 fF a side against schematic cells, and the charge
   gain fell from 93.9 to 88.2 mV, below the 91.875 mV of its row. The
   cells will be drawn with the same unit, so the cells' schematic and the
   bitline loads now carry the same 1.04 fF as a wire-load estimate, and
   the feedback row takes it into its reference unit. The charge gain reads
   92.6 to 93.0 mV.

9.3 Top plates reached across their own bottom plate
   The kit's MIM contact takes no via4 above it, so metal4 from a top plate
   must cross the edge of its own bottom plate, about 0.065 fF a crossing.
   The straps of the feedback network add 2.4 fF a side this way, and the
   network holds 1.0 to 1.5 % more than 17 units with the plate edge
   counted.

9.4 Feedback input drop shorted to VSS
   The via4 landing of an input drop overlapped the top plate of an edge
   dummy and shorted BLP and BLN to VSS. Via2, via3 and via4 now sit side
   by side, 0.8 um below the array.

9.5 Mirrored feedback switches missing
   Magic refuses to place a copy exactly on top of an identical one, and
   the placing procedure first drops a mirrored copy at the unmirrored
   position, so the BLN switches were silently left out. The mirrored
   copy is placed at its final position directly.

9.6 Bottom-plate contacts beside the next unit's top plate
   The generator's bottom-plate contact sat beside the neighbouring unit's
   top plate and added 0.12 fF a pair, about 1.4 fF a side. Every other
   column of units is mirrored, so contacts face contacts and plates face
   plates.

9.7 Switch metal along both contact strips
   Metal1 over the full length of both 8 um contact strips of a reset
   switch added about 0.45 fF between input and output. Each strip now
   takes metal at its own end only.

9.8 Latch PMOS too far from a well tap
   Magic's full rules (LU.3) found the comparator's latch PMOS more than
   15 um from the n-tap of the bottom rail. An n-tap now sits on each side
   of the latch row.

9.9 Folded kickback resistors two contact lengths long
   A leg of 21.165 um extracted as 42.835 um, because Magic counts
   2 l + 0.27 um for the kit's folded resistor. Legs of 21.17 um give
   42.61 um against the schematic's 42.6 um. The generator leaves the heads
   of the folded form without contacts, so the script draws them.

9.10 Clock beside one latch node
   CLKB first ran its metal3 columns beside the OA crossing and not beside
   OB, which gave OA 0.1 fF more and the comparator 1 to 1.7 mV of offset.
   CLKB now comes down outside the drain columns.

9.11 A mirror-symmetric finger order cannot match a differential pair
   The input pair in the order AABBBBAAAABBBBAA gave XA and XB different
   surroundings, moved the offset by 1.1 to 1.75 mV when the drain tracks
   were swapped, and left both end fingers of GP beside the dummies. The
   antisymmetric order ABBA BAAB with swapped drain tracks maps every
   finger of one device onto one of the other.

9.12 Via4 drawn as its cut size wrote no cut
   Magic's via4 layer is the 1.18 um landing, not the 0.8 um cut, so a
   0.8 um square wrote nothing and every column of CDAC top plates was cut
   off from TOPP. The via4 is drawn 1.18 um wide with a 1.6 um metal5 pad.

9.13 Top-plate bus over the dummy row
   A metal5 bus for TOPP running over the top dummy row added about
   0.04 fF to each unit of the top row and moved bit 3 by 0.015 LSB. The
   bus now sits 1.35 um above the array, reached by metal5 stubs.

9.14 Column shields that loaded the top plates
   VSS metal4 shields between the CDAC columns stopped each bottom-plate
   contact strip from coupling about 0.1 fF into the next column's top
   plate, but added about 14 fF to each top plate and lowered the
   attenuation from 0.82 to 0.797. Every other column is flipped instead,
   so contacts face contacts.

9.15 The track nearest the array coupled three times as much
   Magic coupled the bottom-plate track nearest the capacitor edge about
   three times as strongly as the others, 0.008 LSB on bit 3. A VSS metal2
   shield, tied to the dummy ring, runs under the capacitor edge.

9.16 SMPT fed off the centre line
   The SMPT feed first coupled 0.14 fF into TOPP and 0.06 fF into TOPN. On
   the centre line it gives 0.06 and 0.05 fF. SMPTB, the gate of the
   top-plate switches' PMOS, couples 0.15 fF into each side, over the
   0.1 fF that the assembly allows a digital line. It is the switch's own
   gate, equal on both sides, and moves only at the sample.

9.17 Plate spacing and well taps of the CDAC
   Plates wider than 3 um need 0.4 um between them (met3.3d), the bus vias
   came within 1.33 um of the bottom dummies against the 1.34 um of
   capm.11, and the small PMOS switches lay more than 15 um from an n-tap
   (LU.3). The plate gap is 0.4 um, the buses sit 0.1 um lower, and a well
   tap strip runs under the switch channel.
