# ---------------------------------------------------------------------------
# quacol_sar.sdc   Timing constraints of the SAR control
# ---------------------------------------------------------------------------

# ---------------------------------------------------------------------------
# Clock
# ---------------------------------------------------------------------------

set clk_period 25.0
set half       [expr {$clk_period / 2.0}]

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# ---------------------------------------------------------------------------
# Derate
# ---------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---------------------------------------------------------------------------
# Drive and load
# ---------------------------------------------------------------------------
# Every output drives a kit buffer (buf_2 or buf_4) of the column, about
# 2.5 fF, through a few tens of microns of wire.

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# ---------------------------------------------------------------------------
# Comparator inputs
# ---------------------------------------------------------------------------
# CMPP and CMPN follow CLKC, which leaves this block within its 5 ns output
# budget and passes a kit buffer of about 1 ns. The StrongARM and its SR
# latch decide in about 2 ns (1.24 ns to the latch split at the slowest
# crossing of the converter testbench). They are read on the falling edge.

set comparator [get_ports {cmp_p cmp_n}]
set_input_delay -clock clk -max 8.0 $comparator
set_input_delay -clock clk -min 1.0 $comparator

# ---------------------------------------------------------------------------
# Reset
# ---------------------------------------------------------------------------
# rst_n is asynchronous and only clears the two-stage synchroniser, so its
# release may fall anywhere in the cycle. The bound keeps the net short, and
# no hold check applies to an asynchronous input.

set_input_delay -clock clk 0.0 [get_ports rst_n]
set_max_delay 5.0 -from [get_ports rst_n] -ignore_clock_latency
set_false_path -hold -from [get_ports rst_n]

# ---------------------------------------------------------------------------
# Outputs
# ---------------------------------------------------------------------------
# The phases reach the column's switches through kit buffers and are not
# registered there. Each output must settle within 5 ns of the clock edge
# that launches it, so that phases which change 12.5 ns apart stay at least
# 7.5 ns apart in the column. Outputs change on either edge, so both edges
# capture.

set outputs [all_outputs]
set_output_delay -clock clk -max [expr {$half - 5.0}] $outputs
set_output_delay -clock clk -max [expr {$half - 5.0}] -clock_fall -add_delay $outputs
set_output_delay -clock clk -min 0.0 $outputs
set_output_delay -clock clk -min 0.0 -clock_fall -add_delay $outputs

# ---------------------------------------------------------------------------
# Gated clocks
# ---------------------------------------------------------------------------
# CMC and CLKC are clk ANDed with a falling-edge register. OpenSTA infers a
# gating check only where the gated clock reaches a register, and these two
# leave the block, so the checks are set on each AND gate here. The gate is
# found from its port back through the output buffers. Data checks are
# zero-cycle by default, so the multicycles pair each enable with the next
# rising edge for setup and with its own falling edge for hold.

proc gating_pins {port} {
    set net [get_nets $port]
    for {set depth 0} {$depth < 8} {incr depth} {
        set driver [get_pins -of_objects $net -filter "direction == output"]
        if {[llength $driver] != 1} break
        set inputs [get_pins -of_objects [get_cells -of_objects $driver] \
                        -filter "direction == input"]
        if {[llength $inputs] == 1} {
            set net [get_nets -of_objects $inputs]
            continue
        }
        set clock  {}
        set enable {}
        foreach pin $inputs {
            if {[sta::is_clock $pin]} { lappend clock $pin } else { lappend enable $pin }
        }
        if {[llength $clock] == 1 && [llength $enable] == 1} {
            return [list $clock $enable]
        }
        break
    }
    error "no clock gate found behind port $port"
}

foreach port {cmc clkc} {
    lassign [gating_pins $port] clock enable
    set_data_check -rise_from $clock -to $enable -setup 0.0
    set_data_check -fall_from $clock -to $enable -hold 0.0
    set_multicycle_path -setup 1 -to $enable
    set_multicycle_path -hold -1 -to $enable
}
