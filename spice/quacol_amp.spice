* ---------------------------------------------------------------------------
* quacol_amp.spice   Charge amplifier: drawn core and feedback network
* ---------------------------------------------------------------------------
* The feedback network (Cf and reset switches) is a drawn leaf of its own,
* outside the core, so that the loop testbenches can open the differential
* loop at the core's output ports. Its netlist comes from the configuration.

.include quacol_core.spice

.subckt quacol_amp VDD VSS VREF IBIAS BLP BLN OUTP OUTN RST CMC
xcore     VDD VSS VREF IBIAS BLP BLN OUTP OUTN CMC VCMC VCMC VBN quacol_core
xfeedback VDD VSS BLP BLN OUTP OUTN RST quacol_feedback
.ends quacol_amp
