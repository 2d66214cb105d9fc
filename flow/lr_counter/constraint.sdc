# ----------------------------------------------------------------------------
# constraint.sdc    timing constraints of the gated counter
# ----------------------------------------------------------------------------
source /opt/signoff/sdc.tcl

# ----------------------------------------------------------------------------
# Clocks
# ----------------------------------------------------------------------------
set clk_period  20.0
set fout_period 76.9

create_clock -name clk  -period $clk_period  [get_ports clk]
create_clock -name fout -period $fout_period -waveform {0 5} [get_ports fout]

# fout is the converter's pulse train, unrelated to clk. Only the toggle
# flop runs on it, and its level reaches clk through the three-flop
# synchroniser, so the two clocks are not timed against each other.
set_clock_groups -asynchronous -group [get_clocks clk] -group [get_clocks fout]

# rst_n is asserted asynchronously and released through the two-flop
# synchroniser, so the port itself carries no timed path.
set_false_path -from [get_ports rst_n]

# ----------------------------------------------------------------------------
# Derates
# ----------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
set inputs  [get_ports {gate_log2[*]}]
set outputs [get_ports {code[*] valid}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# The ports meet registers of the digitiser on the same clk a short wire
# away. A fifth of the period (4 ns) on each side covers their clock to
# output or setup time and the wire at the slow corner.
set io_fraction 0.2
set outside [at_mean_arrival clk]

set_input_delay  {*}$outside -max [expr {$io_fraction * $clk_period}] $inputs
set_input_delay  {*}$outside -min 0.0 $inputs
set_output_delay {*}$outside -max [expr {$io_fraction * $clk_period}] $outputs
set_output_delay {*}$outside -min 0.0 $outputs
