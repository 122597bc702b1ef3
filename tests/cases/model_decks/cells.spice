* Signed-off cells of the deck assembly case
.subckt case_leaf VDD VSS IN OUT
c1 IN OUT 1p
.ends case_leaf
