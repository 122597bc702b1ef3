.. ---------------------------------------------------------------------------
.. datasheet.rst   Datasheet of the quacol column
.. ---------------------------------------------------------------------------

quacol
======

Charge-domain compute-in-memory column, 16 x 1-bit, 5-bit output at 5 MS/s,
SKY130.

1. Description
--------------

quacol is one column of a charge-domain compute-in-memory array for the neural
accelerator of a SKY130 microcontroller. Sixteen 6T latches drawn to logic
rules hold 1-bit weights. In every conversion the column forms the dot product
k of the weights with sixteen 1-bit activations (0 to 16) and delivers it as a
5-bit code at 5 MS/s. The column runs from the CPU core's 1.8 V supply, so the
signal path is built to keep that supply out of the result.

Each cell drives two 20 fF cap_mim_m3_1 unit capacitors whose top plates sit on
the complementary bitlines BLP and BLN. The bottom plates move only between
VREF (0.8 V) and its return VREFN. Cells 0 to 7 idle at VREFN and rise, cells 8
to 15 idle at VREF and fall, and every cell moves exactly one of its two
capacitors, so the common-mode charge is zero for any data and no signal
charge is drawn from VDD. A fully differential charge amplifier with 17 unit
capacitors of feedback on each side turns the bitline charge into

::

    Vod(k) = 2 Cu VREF (k - 8) / Cf

which places k at p(k) = 16 + 1.875 (k - 8) LSB with 1 LSB = 50 mV. A 5-bit
differential CDAC samples the amplifier outputs on its bottom plates, and a
StrongARM comparator with the SAR control resolves one bit per clock cycle
while the amplifier resets for the next frame. Supply ripple therefore reaches
the result only through the amplifier and its switches, where it arrives as
common mode.

The amplifier's OTA, CMFB and bias form the charge-amplifier core. The core,
the feedback network, the CDAC and the comparator are drawn in Magic
(section 8). The unit cell is an xschem schematic, the levels above the
blocks are hand-written SPICE, and the SAR control is SystemVerilog.

2. Block diagram
----------------

The column top, ``quacol_column``, contains the array, the charge amplifier,
the CDAC and the comparator. The SAR control drives every phase input.

::

              ACT[15:0]  WL[15:0] WD WE            RST CMC            SMPT SMP DP DN    CLKC
                  |          |                       |                      |             |
   VREF  ---+-----v----------v------+          +-----v---------+     +------v-----+  +----v-----+
   VREFN ---+  quacol_array         |  BLP --> |  quacol_amp   |OUTP | quacol_cdac|->|quacol_   |-> CMPP
            |  8 rise + 8 fall      |  BLN --> |  quacol_core  |OUTN | 5-bit, 2x32|->|comp      |-> CMPN
            |  quacol_cell          |          |  and feedback |---->| units      |  |StrongARM |
            |                       |          |  2x17 Cu      |     |            |  |          |
            +-----------------------+          +-------^-------+     +------------+  +----------+
                                                       |                                   |
                                                     IBIAS 10 uA         quacol_sar (logic): phases, SAR, code, valid

The blocks are listed in the following table.

=============  =============  =====================================================
Block          View           Contents
=============  =============  =====================================================
quacol_cell    xschem         6T latch, product switches, two Cu, plate drivers
quacol_array   SPICE          8 rise and 8 fall cells, write drivers
quacol_ota     xschem         folded cascode, nfet_01v8_lvt input pair
quacol_cmfb    xschem         switched-capacitor CMFB, refreshed during reset
quacol_bias    xschem         cascode mirrors and output-branch replica
quacol_core    SPICE, drawn   OTA, CMFB and bias
quacol_amp     SPICE          core, 2 x 17 Cu feedback, reset switches
quacol_cdac    xschem         5-bit differential binary CDAC, bottom-plate sampling
quacol_comp    xschem         StrongARM, regular-Vt PMOS pair, NOR latch
quacol_column  SPICE          array, amplifier, CDAC and comparator
quacol_sar     SystemVerilog  phases, SAR register, code and valid
=============  =============  =====================================================

3. Ports
--------

The column top has the following ports. Digital inputs and outputs are 1.8 V
CMOS.

=======================  =========  =========================================================
Port                     Direction  Function
=======================  =========  =========================================================
VDD, VSS                 supply     1.71 to 1.89 V, shared with the CPU core, and ground
VREF                     input      0.8 V reference of the capacitor drive, the CDAC and the
                                    output common mode
VREFN                    input      reference return, low drive level of the cells and CDAC
IBIAS                    input      10 uA bias current into the column
ACT0 to ACT15            input      activations, stable from EVAL rising to SMPT falling
WL0 to WL15, WD, WE      input      word lines, write data, write enable, one word at a time
RST, EVAL                input      amplifier reset, evaluation
SMPT, SMP                input      CDAC top-plate and bottom-plate sampling
CMC                      input      CMFB refresh clock
CLKC                     input      comparator clock
DP4 to DP0, DN4 to DN0   input      CDAC bottom-plate controls of each half, DN = NOT DP
CMPP, CMPN               output     comparator decision, CMPP high when the sample exceeds
                                    the trial level
=======================  =========  =========================================================

The SAR control, ``quacol_sar``, has the following ports. Its outputs drive
the phase inputs of the same names through kit buffers (sky130_fd_sc_hd__buf_2
and buf_4).

==================================  =========  =============================================
Port                                Direction  Function
==================================  =========  =============================================
clk                                 input      40 MHz clock, both edges used
rst_n                               input      reset, active low
cmp_p, cmp_n                        input      comparator decision (CMPP, CMPN)
rst, eval, smpt, smp, cmc, clkc     output     phases of the column
dp[4:0], dn[4:0]                    output     CDAC controls
code[4:0]                           output     result of the previous frame
valid                               output     code is valid
==================================  =========  =============================================

4. Timing
---------

A conversion frame is eight cycles of the 40 MHz clock (200 ns). Both clock
edges are used, so every phase boundary is 12.5 ns from the next. The
following table gives the phases from the rising clock edge that starts the
frame.

===========  ==========================  ===================  =====================================
Signal       High from                   High until           Note
===========  ==========================  ===================  =====================================
EVAL         12.5 ns                     87.5 ns              evaluation
SMPT         12.5 ns                     75 ns                the sample is taken as SMPT falls
SMP          12.5 ns                     87.5 ns              CDAC bottom plates on the outputs
RST          87.5 ns                     187.5 ns             amplifier reset
CMC          100, 125, 150, 175 ns       12.5 ns later each   CMFB refresh, CMC = clk AND RST
DP, DN       87.5 ns, then 112.5,                             MSB trial, then bit updates
             137.5, 162.5, 187.5 ns
CLKC         100, 125, 150, 175, 200 ns  12.5 ns later each   bits 4 to 0
code, valid  212.5 ns                                         one frame of latency
===========  ==========================  ===================  =====================================

ACT may change between 100 and 187.5 ns. The fifth comparison falls in the
first cycle of the next frame, so the CDAC rejoins the amplifier at 12.5 ns
and its load is part of the settling testbench. EVAL rises on the same
falling edge, after the comparator has latched its last decision, because
the cells' plate steps disturb VREF and VREFN through their source
impedance. The amplifier must settle within 60 ns of EVAL, 2.5 ns before the
sample.

5. Operation
------------

During reset an lvt transmission gate across each feedback capacitor puts the
amplifier in unity gain, and the CMFB, refreshed by CMC, brings the inputs and
outputs to VREF. When EVAL rises the activated cells move their capacitors,
the differential charge is transferred onto the feedback capacitors, and the
CDAC tracks the outputs with its top plates held at VREF. SMPT falls first to
take the sample, then SMP releases the bottom plates, and the five bit trials
follow while the amplifier resets again.

A word is written while its word line is high with WE asserted. The latches
are read only through the product of their weight with an activation, so a
written pattern is checked through the codes.

While rst_n is low, RST is high, CMC follows the clock, EVAL, SMPT, SMP and
CLKC are low and valid is low. After release the logic starts with a whole
reset phase, and valid rises for the fifth frame, once the CMFB has been
refreshed for four frames. A comparator tie is taken as 0, so no unknown
reaches the code.

6. Electrical characteristics
-----------------------------

6.1 Conditions
~~~~~~~~~~~~~~

Every row holds at each of the following corners unless the table names fewer.
VREF is 0.8 V and IBIAS is 10 uA throughout. The resistor and capacitor
corners are set high at ss and low at ff, and not set at the other three.

======  =======  ========  ===========  ======================
Corner  Process  VDD (V)   Temperature  Resistors, capacitors
======  =======  ========  ===========  ======================
tt      tt       1.80      27 C         not set
ss      ss       1.71      -40 C        high
ff      ff       1.89      85 C         low
sf      sf       1.71      -40 C        not set
fs      fs       1.71      85 C         not set
======  =======  ========  ===========  ======================

6.2 Characteristics
~~~~~~~~~~~~~~~~~~~

Each row below gives the limit, the worst figure over the corners with its
corner, the figure at tt, the range over the corners and the source. Rows
marked "own row" are the project's additions to the specification, and
stretch rows gate nothing. The core, the comparator, the CDAC and the
feedback network are simulated from their extracted layouts (capacitance
only, the core's and the comparator's parallel fingers merged) in every
testbench that holds them, and the source names them. The cells of the
array are simulated from their schematic with junction areas and estimated
wire loads, so the sign-off command marks the rows of the testbenches that
hold the array "met on the schematic". The noise row is an estimate from
.noise, because ngspice has no periodic noise analysis. The offset row is
the sigma of 40 mismatch seeds at ss and ff, with the column's own
comparator clocked by CLKC on the CDAC's sampled top plates, its kickback
included. In the sign-off run of commit e9c92d7 the comparator's share of
it is 0.055 LSB at ff and 0.040 LSB at ss, the amplifier's 0.051 and
0.053 LSB, the one-LSB DAC step reaches the top plates scaled by a = 0.758
to 0.763 at ff and 0.811 to 0.815 at ss, and the top plates sit at 0.493 to
0.505 V (ff) and 0.466 to 0.478 V (ss) before the MSB trial.

.. include:: characteristics.rst

7. Typical characteristics
--------------------------

Each plot names in its title the run that made it.

The 17 codes of the column testbench at the five corners are shown against
p(k) in the following figure, with the error code + 0.5 - p(k) below and the
1 LSB limit dashed.

.. figure:: quacol_codes.png
   :width: 90 %

   Codes against p(k), column testbench

The settling testbench steps the amplifier from a k = 0 frame to a k = 16
frame, with the CDAC of the k = 0 conversion rejoining it as EVAL rises. The
following figure shows the differential output from EVAL rising to the
sample, with the error below in percent of the step and the 0.5 % band. The
error is taken from the settled level, read 1 ns before EVAL falls.

.. figure:: quacol_settling.png
   :width: 90 %

   Settling of the charge amplifier, settling testbench

The differential loop gain of the charge amplifier at tt is shown in the
following figure for evaluation, reset and reset with the CMFB refresh
closed. The loop is opened between the drawn core's outputs and the feedback
network by Tian's method, and the legend gives each crossover and phase
margin.

.. figure:: quacol_loop.png
   :width: 90 %

   Loop gain and phase, ota_ac testbench

8. Drawn blocks
---------------

Four blocks are drawn, each by one Magic script from the kit's device
generators with its placement and wiring written out, and each passes DRC
(the kit's KLayout deck and Magic's full rules), LVS and a
capacitance-only extraction in its own sign-off configuration. Every
testbench that holds a drawn block simulates its extraction. The core and
the comparator are drawn with fingers and are simulated from a copy of
their extraction with parallel fingers merged and every capacitance kept.
The CDAC and the feedback network draw each device as one finger, so
signoff's own extraction holds exactly the schematic's transistors. The
cells are still simulated from their schematic, which carries junction
areas and estimated wire loads, among them the 1.04 fF that Magic extracts
between the plates of a drawn 3 x 3 unit.

The areas below are the bounding boxes of the GDS, as each block's
configuration reports them.

===============  ===================  ============  ==========
Block            Script               Size (um)     Area (um2)
===============  ===================  ============  ==========
quacol_core      quacol_core.tcl      112.9 x 50.0  5645
quacol_comp      quacol_comp.tcl      23.4 x 31.6   739
quacol_cdac      quacol_cdac.tcl      111.0 x 72.8  8081
quacol_feedback  quacol_feedback.tcl  54.9 x 72.3   3968
===============  ===================  ============  ==========

8.1 Charge-amplifier core
~~~~~~~~~~~~~~~~~~~~~~~~~

The charge-amplifier core, ``quacol_core``, holds the OTA, the CMFB and the
bias, with the bias on the left, the OTA in the middle and the CMFB on the
right, and a metal3 channel above them that joins their pins. The input pair
is common-centroid (ABBA ABBA ABBA with a shorted dummy at each end), the
mirror and cascode pairs are interdigitated, and the sense and sampling
capacitors of the CMFB form one mirror-symmetric array. The feedback network
is a block of its own, so that the loop testbenches can open the
differential loop at the core's outputs.

.. figure:: quacol_core_layout.png
   :width: 90 %

   Layout of quacol_core

The core has the following ports, each labelled on metal in its top cell.

==========  ==============================================
Port        Function
==========  ==============================================
VDD, VSS    supply and ground
VREF        reference of the replica bias and the CMFB
IBIAS       10 uA bias current, also the gate of the tail
INP, INN    OTA inputs, the bitlines BLP and BLN
OUTP, OUTN  OTA outputs, sensed by the CMFB
CMC         CMFB refresh clock
VCMC        CMFB output
VCMG        common-mode gate of the OTA, joined to VCMC in quacol_amp
VBN         CMFB reference from the bias replica
==========  ==============================================

8.2 Comparator
~~~~~~~~~~~~~~

The StrongARM comparator, ``quacol_comp``, has its input pair in one strip
of 16 fingers in the order ABBA BAAB, so both devices share one centroid on
the cell's axis and every finger of one maps onto a finger of the other in
the mirror, with a dummy finger on VDD at each end. The latch PMOS and
NMOS, the reset switches and the two kickback resistors sit in mirrored
pairs about the same axis with mirrored wiring, and the clock comes down
outside the drain columns. In its extraction the mirrored nodes agree within
0.06 fF, and the inputs couple to no clock or output net.

.. figure:: quacol_comp_layout.png
   :width: 50 %

   Layout of quacol_comp

The comparator has the ports VDD, VSS, INP, INN (the top plates TOPN and
TOPP), CLK (CLKC), OUTP and OUTN (CMPP and CMPN).

8.3 CDAC
~~~~~~~~

Each half of the CDAC, ``quacol_cdac``, is an array of 8 x 4 units of
2.05 x 2.05 um inside a whole ring of dummy units. Bit 4 is a checkerboard
and bit 3 fills the top and bottom rows between it, so both centroids sit at
the centre of the half. Bits 2, 1, 0 and the fixed unit fill the middle
rows, where each column's three bottom-plate tracks pass. The tracks run
below the plates, a VSS shield lies under the capacitor edge, and no
bottom-plate route crosses top-plate metal. The N half is the P half
mirrored about the block's centre line, and the switches of each half sit in
a row beside its array. The top-plate buses run on metal5 above the arrays.

.. figure:: quacol_cdac_layout.png
   :width: 90 %

   Layout of quacol_cdac

8.4 Feedback network
~~~~~~~~~~~~~~~~~~~~

The feedback network, ``quacol_feedback``, holds the 2 x 17 Cf units of
3 x 3 um (the unit of the cells), the two reset transmission gates and the
RSTB inverter. The BLP side and the BLN side are mirror images, every unit
has eight unit neighbours (dummies with both plates on VSS at the edges),
and every other column is flipped so that bottom-plate contacts face
contacts. No input strap runs over or beside the output plates of its own
side, so the input-to-same-side-output capacitance stays below 1 aF.

.. figure:: quacol_feedback_layout.png
   :width: 60 %

   Layout of quacol_feedback

9. Real-number model and SAR control
------------------------------------

The real-number model, ``quacol_model`` in ``model/quacol_model.sv``, follows
the column's equations and drives the SAR control of ``rtl/quacol_sar.sv``
itself. The dot product k is the count of weights and activations that are
both 1. The amplifier output is held at its reset offset while RST is high
and follows

::

    Vod(k) = A beta / (1 + A beta) * 2 Cu VREF (k - 8) / Cf + Vos

while EVAL is high. The CDAC takes Vod as SMPT falls, and the comparator
input during a trial is

::

    Vcmp = a Vsample + Vcdac - (sum of w_i (DP_i + NOT DN_i) / 2 - w_4)

which the comparator sets against its offset on the rising edge of CLKC. A
comparator input of exactly zero is a tie, and the SAR control reads a tie
as 0. With no parameter file the model is ideal (Cf = 17 Cu, A infinite,
binary weights of 50 mV steps and no offset).

The model testbench (``model``) takes the parameters below from short
block simulations at the same corner, simulates the whole column on the 17
values of k with the core, comparator, CDAC and feedback network extracted,
runs the model in Icarus on the same frames, and gives the largest code
difference. Its decks refuse to run if the sign-off netlist lacks one of the
drawn blocks, so none is ever taken from its schematic. The block runs are
listed in the following table.

====================  ====  ==================================================
Parameter             Unit  Block simulation
====================  ====  ==================================================
cu                    F     one cell in evaluation, AC from its drive line
cf                    F     a second quacol_amp with its ports held, AC
amp_gain_db           dB    differential output over input at 10 Hz
amp_beta                    current injection at the core's inputs
amp_offset            V     Vod as SMPT falls, one frame at k = 8
amp_reset_offset      V     Vod 1 ns before RST falls
cdac_gain                   top-plate change over input change, +-0.5 V
cdac_offset           V     top plates at the MSB trial with 0 V sampled
cdac_weight4 to 0     V     top-plate step of each bit (cdac testbench)
comp_offset           V     mean trip point of a slow ramp up and down
====================  ====  ==================================================

The logic testbench (``logic``) runs the SAR control around the ideal model
in Icarus. It checks the code of every value of k, comparator ties and
unknown levels at each bit, reset asserted at six phases of a frame, the
warm-up frames and every output level in the middle of each half cycle
against the timing of section 4, and a separate reset test counts unknown
outputs.

The SAR control is taken through the stock OpenROAD flow on
sky130_fd_sc_hd by ``flow/run.sh`` at 40 MHz with both clock edges. Timing
is closed at the slow (ss, 1.60 V, 100 C) and fast (ff, 1.95 V, -40 C)
Liberty corners with a 5 % derate, and read again on the routed block with
one corner loaded at a time. Every output must settle within 5 ns of its
clock edge, and the comparator outputs arrive 8 ns after a rising edge at
the latest. CMC and CLKC are the clock ANDed with a register, and each AND
gate carries a data check that holds its enable steady while the clock is
high.

10. Device operating points
---------------------------

Every device was sized by the inversion-factor method, from n and Ispec that
the sizing script fits to ngspice sweeps of the four device types at each
corner. The tables below are written by that script from ngspice runs of the
OTA, CMFB, bias and comparator schematics at tt, with the junction areas of
the schematics. For switches, the IF in the size notes is that of the
saturated device at full gate drive, while the figure from Ron is taken at
VDS = 0, so the two are different quantities and need not agree.

.. include:: inversion.rst
