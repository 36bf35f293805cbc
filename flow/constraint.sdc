current_design kaibeam_ctrl

# CLOCK
set clk_period 20.0
create_clock -name clk_ref -period $clk_period [get_ports clk_ref]
set_clock_uncertainty 0.1 [get_clocks clk_ref]

# PORTS
set code_ports [get_ports {i_sign i_code[*] q_sign q_code[*] cm_code[*]}]
set inputs [all_inputs -no_clocks]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.01 [all_outputs]

# ANALOG LOADS
# Gate area W x L of the inverters that each line drives, at 10 fF/um^2, plus 20 fF for about
# 200 um of met2. Units are pF.
set_load 0.0605 [get_ports {i_code[4] q_code[4]}]                ;# dac_switch width 48, holder inverter
set_load 0.0425 [get_ports {i_code[3] q_code[3]}]                ;# dac_switch width 24, holder inverter
set_load 0.0335 [get_ports {i_code[0] i_code[1] i_code[2] q_code[0] q_code[1] q_code[2]}]  ;# width 12, holder inverter
set_load 0.0245 [get_ports {cm_code[*]}]                          ;# dac_switch width 6
set_load 0.0245 [get_ports {skew_trim[*]}]                        ;# hybrid skew bit buffer
set_load 0.0223 [get_ports {i_sign q_sign gain_trim[*]}]          ;# 1 um and 0.5 um inverter

set_input_delay [expr {0.2 * $clk_period}] -clock clk_ref $inputs
set_output_delay [expr {0.2 * $clk_period}] -clock clk_ref [all_outputs]

# COMPARATOR DECISION
# cmp_clk rises half a cycle in, so cmp_out settles up to 4 ns after the falling edge. It changes
# no sooner than the rising edge that captures it, and the zero minimum leaves the hold margin to the flow.
set_input_delay -max [expr {0.5 * $clk_period + 4.0}] -clock clk_ref [get_ports cmp_out]
set_input_delay -min 0 -clock clk_ref [get_ports cmp_out]

# STATE TO CODE
# The upstream register launches state at the clock source and the DAC switches take the codes
# straight away, so the port delays are zero and the whole 5 ns budget is the decoder's.
set_input_delay 0 -clock clk_ref [get_ports {state[*]}]
set_output_delay 0 -clock clk_ref $code_ports
set_max_delay 5.0 -from [get_ports {state[*]}] -to $code_ports

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
