* ---------------------------------------------------------------------------
* core_loads.spice   Bitline load of the charge amplifier benches
* ---------------------------------------------------------------------------
* Sixteen Cu per bitline, half idling at VREFN and half at VREF as in an
* evaluation of any data, plus the bitline wire. Unit 0 has its own bottom
* plate STEP, which a testbench can move as one step of k does. Each unit
* carries the plate edge of a drawn 3 x 3 unit as extracted, 1.04 fF, as the
* cells' schematic does, because the drawn Cf units carry it too.

.subckt core_bitline BL VREF VREFN STEP VSS
xunit0  BL STEP  sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
xunit1  BL VREFN sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
xunit2  BL VREFN sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
xunit3  BL VREFN sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
xunit4  BL VREFN sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
xunit5  BL VREFN sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
xunit6  BL VREFN sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
xunit7  BL VREFN sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
xunit8  BL VREF  sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
xunit9  BL VREF  sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
xunit10 BL VREF  sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
xunit11 BL VREF  sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
xunit12 BL VREF  sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
xunit13 BL VREF  sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
xunit14 BL VREF  sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
xunit15 BL VREF  sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
cedge0  BL STEP  1.04f
cedge1  BL VREFN 1.04f
cedge2  BL VREFN 1.04f
cedge3  BL VREFN 1.04f
cedge4  BL VREFN 1.04f
cedge5  BL VREFN 1.04f
cedge6  BL VREFN 1.04f
cedge7  BL VREFN 1.04f
cedge8  BL VREF  1.04f
cedge9  BL VREF  1.04f
cedge10 BL VREF  1.04f
cedge11 BL VREF  1.04f
cedge12 BL VREF  1.04f
cedge13 BL VREF  1.04f
cedge14 BL VREF  1.04f
cedge15 BL VREF  1.04f
cwire   BL VSS 10f
.ends core_bitline
