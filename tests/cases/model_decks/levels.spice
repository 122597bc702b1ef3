* Levels of the deck assembly case, with a schematic copy of case_leaf
.subckt case_top VDD VSS IN OUT
xleaf VDD VSS IN OUT case_leaf
.ends case_top
.subckt case_leaf VDD VSS IN OUT
r1 IN OUT 1k
.ends case_leaf
