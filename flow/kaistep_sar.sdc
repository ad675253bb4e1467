current_design kaistep_sar

# CLOCK
create_clock -name clk -period 62.5 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATES
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# DRIVERS AND LOADS
# Every output drives a buffer of about 10 fF, as in the converter benches.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]
set_load 0.010 [all_outputs]

# PORT BUDGETS
# Budgets count from the mean clock arrival at the registers once the tree is built.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# The comparator's SR latch changes only while CLK is low, so CMP moves no earlier than the
# falling edge, and it is given 25 ns of the low half-cycle to decide.
set_input_delay {*}$outside -min 31.25 [get_ports cmp]
set_input_delay {*}$outside -max 56.25 [get_ports cmp]

# TM and FORCE come from the chip's registers on the same clock, with 40 % of the period for
# their clock-to-output and wiring.
set digital_inputs [get_ports {tm force_code[*]}]
set_input_delay {*}$outside -min 0 $digital_inputs
set_input_delay {*}$outside -max 25.0 $digital_inputs

# The switch and driver lines must move within 5 ns of the rising edge, because each DAC step
# needs 25 ns of the 31 ns high half-cycle to settle.
set analog_outputs [get_ports {topsw hiz chgen cmpen up[*] dn[*]}]
set_output_delay {*}$outside -min 0 $analog_outputs
set_output_delay {*}$outside -max 57.5 $analog_outputs

# TRACK changes on both edges. Against the falling edge, its rise from HIZ gets the same 5 ns
# as the other switch lines. Its fall from the falling-edge register gets a full cycle less
# 26.25 ns, which is looser than the input switches need, but that path is one gate.
set_output_delay {*}$outside -clock_fall -min 0 [get_ports track]
set_output_delay {*}$outside -clock_fall -max 26.25 [get_ports track]

# CODE, DONE and DEC go to the chip's registers on the same clock, which keep half the period.
set digital_outputs [get_ports {code[*] done dec}]
set_output_delay {*}$outside -min 0 $digital_outputs
set_output_delay {*}$outside -max 31.25 $digital_outputs

# PD sets the synchroniser at once and is released through its two flops, so no path from
# it is timed.
set_false_path -from [get_ports pd]
