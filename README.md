# quacol

quacol is a fully differential charge-domain compute-in-memory column for
the neural accelerator of a SKY130 microcontroller. Sixteen logic-rule 6T
latches hold 1-bit weights. Each conversion forms the dot product k of the
weights with sixteen 1-bit activations (0 to 16) and reads it as a 5-bit code
at 5 MS/s, while the column shares the CPU core's 1.8 V supply.

Every cell drives two 20 fF cap_mim_m3_1 unit capacitors whose top plates sit
on the complementary bitlines BLP and BLN. The bottom plates move only between
VREF (0.8 V) and its return VREFN, so no signal charge is taken from VDD. A
fully differential charge amplifier with 17 Cu of feedback on each side turns
the bitline charge into Vod(k) = 2 Cu VREF (k - 8) / Cf, a 5-bit differential
CDAC samples it on its bottom plates, and a StrongARM comparator with the SAR
control resolves one bit a clock cycle while the amplifier resets.

## 1. Block diagram

```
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
```

## 2. Results

The table below gives the worst figure of each row over the five corners (tt,
ss and sf at -40 C, ff and fs at 85 C, 1.71 to 1.89 V) and the range over
them, from the CI run of `make test` on a clean clone of commit e9c92d7, in
which all five configurations ended SIGNOFF PASS. The source column names
the blocks that the testbench simulates from their extracted layouts
(capacitance only). The cells of the array are schematics with junction
areas and estimated wire loads wherever a testbench holds them, and
signoff marks those rows "met on the schematic".

| Row | Limit | Worst | Corner | Range | Extracted | Testbench |
|---|---|---|---|---|---|---|
| Largest \|code + 0.5 - p(k)\| over the 17 values | at most 1 LSB | 0.625 LSB | all | 0.625 | core, feedback, CDAC, comparator; cells schematic | column |
| Smallest code step between adjacent values | at least 1 | 1 | all | 1 | core, feedback, CDAC, comparator; cells schematic | column |
| Weights read back wrong | 0 | 0 | all | 0 | core, feedback, CDAC, comparator; cells schematic | column |
| Failed expectations of the column testbench | 0 | 0 | all | 0 | core, feedback, CDAC, comparator; cells schematic | column |
| Column power from VDD and VREF at 5 MS/s | at most 1 mW | 0.376 mW | tt | tt only | core, feedback, CDAC, comparator; cells schematic | column |
| Model-to-transistor code difference, 17 values | at most 1 LSB | 1 LSB | tt | 0 to 1 | model | model |
| Sampled output shift, 180 mV 13 MHz ripple on VDD | at most 0.25 LSB (stretch 0.1) | 0.079 LSB | sf | 0.058 to 0.079 | core, feedback, CDAC, comparator; cells schematic | ripple, worst phases of the sweep |
| Sampled output shift, 30 mV 13 MHz bounce on VSS | at most 0.25 LSB (own row) | 0.010 LSB | tt | 0.003 to 0.010 | core, feedback, CDAC, comparator; cells schematic | ripple |
| OTA DC gain, feedback network and CDAC load | at least 60 dB | 68.0 dB | ff | 68.0 to 70.3 | core, feedback, CDAC | ota_ac, output over input |
| OTA unity-gain frequency | at least 40 MHz | 92.8 MHz | fs | 92.8 to 131 | core, feedback, CDAC | ota_ac, worse phase |
| OTA phase margin | at least 60 deg | 70.2 deg | ss | 70.2 to 71.6 | core, feedback, CDAC | ota_ac, worse phase |
| Common-mode loop phase margin | at least 60 deg (own row) | 80.3 deg | ss | 80.3 to 84.8 | core, feedback, CDAC | ota_ac, worst of evaluation, reset and refresh |
| Output step for one step of k | 91.875 to 95.625 mV (own row) | 92.56 mV | ff | 92.56 to 92.99 | core, feedback, CDAC | ota_ac |
| OTA DC gain of the core alone | at least 60 dB | 68.0 dB | ff | 68.0 to 70.3 | core, feedback, CDAC | core_ac, `signoff/quacol_core.toml` |
| Settling to 0.5 % of a full-scale step | at most 60 ns | 36.2 ns | ss | 31.0 to 36.2 | core, feedback, CDAC, comparator; cells schematic | settling, with the CDAC |
| Output common mode within 10 mV of VREF after power-up | at most 5000 ns | 175 ns | sf | 25 to 175 | core, feedback, CDAC, comparator; cells schematic | startup |
| First valid code after power-up more than 1 LSB off | 0 (own row) | 0 | all | 0 | core, feedback, CDAC, comparator; cells schematic | startup |
| 15/16 transition of the converter | within 5 mV (own row) | 0.5 mV | all | -0.5 mV | CDAC, comparator | converter, 1 mV steps |
| CDAC bit-weight error | at most 0.06 LSB (own row) | 0.0063 LSB | sf | 0.0049 to 0.0063 | CDAC, comparator | cdac, also `signoff/quacol_cdac.toml` |
| Comparator's systematic trip point | within 2.1 mV | 0.125 mV | ff | -0.125 to 0 | comparator | comp_offset, `signoff/quacol_comp.toml` |
| Net Cf of each side against 17 drawn units | -1.1 to +1.7 % | +1.45 % | ff | +1.04 to +1.45 | feedback | feedback_cf, `signoff/quacol_feedback.toml` |
| Integrated output noise, estimate from .noise | at most 0.05 LSB (stretch) | 0.0090 LSB | ff | 0.0069 to 0.0090 | core, feedback, CDAC | noise |
| Offset sigma, untrimmed, 40 seeds | at most 0.2 LSB | 0.082 LSB | ff | 0.071 at ss | core, feedback, CDAC, comparator; cells schematic | offset, comparator clocked on the top plates (its share 0.055 at ff, 0.040 at ss) |
| Failures of the SAR control around the model | 0 | 0 | | | RTL and model in Icarus | logic |
| Outputs unknown after reset in Icarus | 0 | 0 | | | RTL in Icarus | logic |
| Routing, DRC and antenna violations of the SAR control | 0 | 0 | | | stock flow | flow |
| Setup and hold slack, slow and fast corners, 5 % derate | at least 0 | 0.92 ns setup (slow), 0.18 ns hold (fast) | | | stock flow | flow |

The core, the comparator, the CDAC and the feedback network each pass DRC,
LVS and extraction in their own configurations. The OTA's DC gain is its
differential output over its differential input. Read as the loop gain over
the feedback factor at the break between the core and its feedback network,
it is lower, because capacitance between the inputs and outputs inside the
drawn core closes a local loop that the break leaves shut (Design failures,
6.10). Magic adds 1.04 fF between the plates of every drawn 3 x 3 unit, so
the cells' schematic carries the same 1.04 fF until the cells are drawn,
and the charge gain compares like with like (Design failures, 9.2).

The column testbench gives the codes below. k = 0, 8 and 16 sit on code
edges by the plan (p(0) = 1.0, p(8) = 16.0, p(16) = 31.0): k = 0 and 16
read 1 and 30 at every corner, and k = 8 reads 15 or 16. k = 1 and k = 15
sit within a comparator offset of a code edge, so they read 2 or 3 and 28
or 29. The model differs from the model testbench's transistor frames by
one code at most.

| k | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 | 16 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| p(k) | 1.0 | 2.9 | 4.8 | 6.6 | 8.5 | 10.4 | 12.3 | 14.1 | 16.0 | 17.9 | 19.8 | 21.6 | 23.5 | 25.4 | 27.3 | 29.1 | 31.0 |
| code | 1 | 2 or 3 | 4 | 6 | 8 | 10 | 12 | 14 | 15 or 16 | 17 | 19 | 21 | 23 | 25 | 27 | 28 or 29 | 30 |

Four planted faults are caught in the same run, and each passes without its
patch: one bit-4 unit of the CDAC left off its track's via list in the
layout script (cdac_weights, 0.281 to 0.288 LSB), one BLP feedback unit's
bottom plate drawn on OUTP (charge_gain, 98.26 to 98.75 mV), two input-pair
fingers of the core with swapped gates (LVS), and SMPT held into cycle 3 of
the SAR control (logic_bench, 4555 failures). `signoff/pending` is empty.

The CI run took 112.2 CPU minutes and 16.9 minutes on 8 cores. Judged as
the plan judges it, each testbench's run alone times its count and scaled to
the reference machine, the whole run is 144.5 CPU minutes against the 160
of the plan; the time of each testbench is in section 6 of
`doc/design_review.rst`.

## 3. Set-up

The project needs these tools on the machine: ngspice 45 with XSPICE and
d_cosim, xschem, Icarus Verilog 13, Magic, Netgen, KLayout, OpenROAD and
Yosys with the OpenROAD flow scripts under `$FLOW_HOME`, the sky130A kit
under `$PDK_ROOT`, and `signoff`, the project's sign-off command. The last
line that `signoff run` prints is its verdict, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that fails is listed in
`signoff/pending`.

Two commands set up the rest, the system packages and a Python environment
in `build/venv` with pytest, numpy and matplotlib:

```
apt-get install -y make rsync python3 python3-venv python3-pip
make setup
```

## 4. Use

| Command | What it does |
|---|---|
| `make test` | builds everything, runs the unit tests and then `signoff run` on every configuration in `signoff/`, side by side |
| `make column` | runs the column testbench at the typical corner and leaves its 17 codes against p(k) in `post.log` of the run folder that it names |
| `make flow` | takes the SAR control through the stock OpenROAD flow into `build/flow` |
| `make layout` | draws the core, comparator, CDAC and feedback network into `build/gds/` from their scripts in `layout/` |
| `make datasheet`, `make plots` | write the datasheet's tables and plots from a sign-off run (`RUN_BUILD`, `RUN_COMMIT`) |
| `make review` | the design review's corner checks (operating points, switch sweeps, gain at the output extremes) |
| `make crossings` | each block's shortest testbench at the corner crossings of `review/crossings.toml` |
| `make ripple-sweep` | moves the ripple edge in 1 ns steps across the two sampling instants |
| `make sizing` | refits the inversion-factor table from fresh sweeps |

Only `make test` runs in CI. The others are run by hand and leave their
results in `build/`, apart from `make datasheet` and `make plots`, which
rewrite the generated tables and pictures in `doc/`.

## 5. Documents

The datasheet, `doc/datasheet.rst`, gives the ports, the frame timing, the
operation, the electrical characteristics at every corner, the drawn blocks,
the real-number model and the operating point and inversion factor of every
device. `doc/design_review.rst` holds the review findings, the corner
crossings and the CPU time of each testbench, and `doc/failures.rst` the
design failures met on the way, each with its cause and fix.
