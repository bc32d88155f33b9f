# ---------------------------------------------------------------------------
# constraints.sdc    timing constraints of khafe_logic (ps, fF)
# ---------------------------------------------------------------------------

current_design khafe_logic

set line_period  500
set word_period  [expr {4 * $line_period}]

# ---------------------------------------------------------------------------
# Clocks
# ---------------------------------------------------------------------------

create_clock -name clk2g -period $line_period [get_ports clk2g]

# The word clock is slot[1] of the gearbox's counter, the inverse of the
# flop's QN. It is created on the inverter that drives clk_word after
# synthesis, so that its tree is rooted at a gate rather than at the flop.
set word_root [get_pins -of_objects [get_nets clk_word] -filter "direction == output"]
create_generated_clock -name clk_word -source [get_ports clk2g] -divide_by 4 $word_root

set_clock_uncertainty -setup 10 [all_clocks]

# ---------------------------------------------------------------------------
# Gearbox to word clock
# ---------------------------------------------------------------------------

# A word is loaded at the edge that takes the slot counter from 3 to 0, two
# line clocks before the word clock rises and two after it rose. Setup is
# therefore timed from the line edge 1 ns ahead, and hold from the one 1 ns after.
set_multicycle_path -setup -start 2 -from [get_clocks clk2g] -to [get_clocks clk_word]
set_multicycle_path -hold  -start 3 -from [get_clocks clk2g] -to [get_clocks clk_word]

# ---------------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------------

set line_inputs [get_ports {d[*] m[*]}]
set slow_inputs [get_ports {addr[*] wdata[*] write read}]
set slow_outputs [get_ports {rdata[*] delay[*] tap_mag[*] tap_sign[*] trim_even[*] trim_odd[*]
                             trim_mon[*] threshold[*] phase_data[*] sel_data phase_mon[*] sel_mon
                             skew[*]}]

set_driving_cell -lib_cell [lindex [get_lib_cells */BUFx2_ASAP7_75t_*] 0] -pin Y [all_inputs]
set_load 2 [all_outputs]

# Deserialiser lines. khafe_deser and khafe_retime change them after the
# falling edge of clk2g, late in its period. The lane bench sets both figures
# against the lines' changes at the routed logic's pins at every corner (rows
# line_input_setup and line_input_hold).
set line_input_max 400
set line_input_min 275
set_input_delay -clock clk2g -max $line_input_max $line_inputs
set_input_delay -clock clk2g -min $line_input_min $line_inputs

# Register bus and code lines, on the word clock
set_input_delay  -clock clk_word -max [expr {0.4 * $word_period}] $slow_inputs
set_input_delay  -clock clk_word -min 100 $slow_inputs
set_output_delay -clock clk_word -max [expr {0.4 * $word_period}] $slow_outputs
set_output_delay -clock clk_word -min 0 $slow_outputs

# Reset is asserted asynchronously and released through the synchronisers
set_false_path -from [get_ports rst]

# ---------------------------------------------------------------------------
# On-chip variation
# ---------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late 1.05
