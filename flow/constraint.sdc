# BIST controller constraints

# Macro input registers, setup allowance before CLK rise (ns)
set macro_setup 1.0
# Macro input registers, hold requirement after CLK rise (ns)
set macro_hold 0.1
# Macro read data, latest valid time after CLK rise (ns)
set macro_q_late 8.0
# Macro read data, earliest change after CLK rise (ns)
set macro_q_early 1.0

# The flow reads the synthesis target from clk_period, so keep that name
set clk_period 20.0
set system_delay 4.0

# Define the clock
create_clock -name clk -period $clk_period [get_ports clk]

# Set port drive and load
set data_inputs [get_ports {start sys_a[*] sys_d[*] sys_re sys_we mem_q[*] rst_n}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $data_inputs
set_load 0.010 [all_outputs] ;# pF

# Constrain the macro side
set macro_inputs [get_ports {mem_a[*] mem_d[*] mem_re mem_we}]
set_output_delay -clock clk -max $macro_setup $macro_inputs
set_output_delay -clock clk -min [expr {-$macro_hold}] $macro_inputs
set_input_delay -clock clk -max $macro_q_late [get_ports {mem_q[*]}]
set_input_delay -clock clk -min $macro_q_early [get_ports {mem_q[*]}]

# Constrain the system side
set system_inputs [get_ports {start sys_a[*] sys_d[*] sys_re sys_we}]
set system_outputs [get_ports {busy done pass fail_addr[*] fail_bits[*]}]
set_input_delay -clock clk $system_delay $system_inputs
set_output_delay -clock clk $system_delay $system_outputs

# The reset is asserted at any time but released by a synchroniser on clk, so
# its release is timed like the other inputs (recovery and removal).
set_input_delay -clock clk $system_delay [get_ports rst_n]

# Apply on-chip variation
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay
