# CLOCKS
create_clock -name REF -period 25.0 [get_ports ref_clk]
create_clock -name CNT -period 2.857 [get_ports cnt]
create_clock -name pclk -period 10.0 [get_ports pclk]
set_clock_uncertainty -setup 0.1 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# Every crossing between the three clocks passes a two-flop synchroniser, a Gray code or a qualified bus
set_clock_groups -asynchronous -group REF -group CNT -group pclk

# PORTS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# APB
set_input_delay -max 3.0 -clock pclk [get_ports {presetn psel penable pwrite paddr* pwdata*}]
set_input_delay -min 1.0 -clock pclk [get_ports {presetn psel penable pwrite paddr* pwdata*}]
set_output_delay -max 3.0 -clock pclk [get_ports {prdata* pready pslverr}]
set_output_delay -min 0.0 -clock pclk [get_ports {prdata* pready pslverr}]

# ANALOG TOP
set_output_delay -max 5.0 -clock REF [get_ports {band* ratio* icp* ring_en pump_en preset div_rstb lock loss_of_lock cal_fail}]
set_output_delay -min 0.0 -clock REF [get_ports {band* ratio* icp* ring_en pump_en preset div_rstb lock loss_of_lock cal_fail}]

# Comparator and phase flags arrive at any time and go straight into two-flop synchronisers
set_false_path -from [get_ports {ph_early ph_late vc_low vc_high}]

# The reset asserts at any time and releases through a synchroniser in each domain
set_false_path -from [get_ports rst_n]
