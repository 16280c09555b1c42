# Constraints of akepyr_ctrl, read by the flow and by the corner timing runs
current_design akepyr_ctrl

# 320 kHz
set clk_period 3125
create_clock -name clk -period $clk_period [get_ports clk]

# Port delays are 10 % of the period. range, zero, slow and comp are asynchronous and land on
# the synchronisers' first stages, so their delays only bound the wire to those flops.
set io_delay [expr {0.1 * $clk_period}]
set inputs [get_ports {rst_n range zero slow comp}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_load 0.01 [all_outputs]
set_input_delay $io_delay -clock clk $inputs
set_output_delay $io_delay -clock clk [all_outputs]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
