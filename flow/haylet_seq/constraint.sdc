# ------------------------------------------------------------------
# constraint.sdc  Timing constraints of the Haylet sequencer
# ------------------------------------------------------------------
current_design haylet_seq

# Clock
set period 1000.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold  0.1 [get_clocks clk]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# Ports
set inputs [get_ports {pd rst_n bias_ok sel_5k settle_count[*] ready_count[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_input_delay 0.0 -clock clk $inputs
set_output_delay 0.0 -clock clk [all_outputs]
set_load 0.01 [all_outputs]

# Asynchronous inputs
# pd, rst_n and bias_ok have no relation to clk. They reach set and
# reset pins and the first flip-flop of each two-flop synchroniser. A
# flip-flop that they release keeps its reset value at the next edge,
# with one exception. lost, set by a fall of bias_ok, may clear on the
# edge right after bias_ok rises in WAIT. There its level matters only
# to the first flip-flop of the bias synchroniser, because ready, the
# clamp and the sequence read it in SETTLE and ACTIVE alone. Recovery
# and removal are therefore not timed, and every path from these pins
# is false.
set_false_path -from [get_ports {pd rst_n bias_ok}]

# sel_5k may change at any time and reaches only the D pin of the first
# flip-flop of its own synchroniser. The second flip-flop absorbs a
# metastable first stage, and the mode and the sequence read only the
# second, so the path from the pin is false.
set_false_path -from [get_ports sel_5k]

# Programmed counts, static
set_false_path -from [get_ports {settle_count[*] ready_count[*]}]

# Derate, both corners
set_timing_derate -early 0.95
set_timing_derate -late 1.05
