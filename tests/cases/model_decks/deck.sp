model deck assembly case
* Deck of tests/test_model_decks.py: a level include, a kit cell and a
* d_cosim path under the project root.
.include levels.spice
vsupply vdd 0 1.8
xtop vdd 0 in out case_top
xbuf in 0 0 vdd vdd out2 sky130_fd_sc_hd__buf_2
* a kit cell named only in a comment: sky130_fd_sc_hd__inv_1
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/sar/quacol_sar.vvp"]
.end
