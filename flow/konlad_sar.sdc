# Konlad SAR controller at 650 kHz

current_design konlad_sar

# The platform takes the synthesis target from clk_period, by this name.
set clk_period 1538.46
set half_period [expr {$clk_period / 2}]

create_clock -name CLK -period $clk_period [get_ports CLK]

# Ports
set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs]
set_load 0.01 [all_outputs]

# The system changes STCONV, RST_N and the trim words from 10 to 300 ns after a falling edge.
set system_inputs [get_ports {STCONV RST_N TRIM_OFFSET[*] TRIM_GAIN[*]}]
set_input_delay -clock CLK -clock_fall -max 300 $system_inputs
set_input_delay -clock CLK -clock_fall -min 10 $system_inputs

# COMP moves only once the latch fires on the rising edge, and settles within 100 ns of it.
set_input_delay -clock CLK -clock_fall -max [expr {$half_period + 100}] [get_ports COMP]
set_input_delay -clock CLK -clock_fall -min $half_period [get_ports COMP]

# Outputs count from the rising edge, where the latch fires, because the string needs 700 ns of the half period to settle.
set_output_delay -clock CLK -max 700 [all_outputs]
set_output_delay -clock CLK -min 0 [all_outputs]

# AZ also falls on a rising edge, and must settle as early before the falling edge that follows.
set_output_delay -clock CLK -clock_fall -max 700 -add_delay [get_ports AZ]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
