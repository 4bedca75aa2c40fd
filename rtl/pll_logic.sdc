# CLOCKS
create_clock -name ref_clk -period 25.0 [get_ports ref_clk]
create_clock -name cnt -period 2.857 [get_ports cnt]
create_clock -name pclk -period 10.0 [get_ports pclk]

# Every crossing between the three clocks passes a two-flop synchroniser, a Gray code or a qualified bus
set_clock_groups -asynchronous -group {ref_clk} -group {cnt} -group {pclk}

# APB
set_input_delay 3.0 -clock pclk [get_ports {presetn psel penable pwrite paddr* pwdata*}]
set_output_delay 3.0 -clock pclk [get_ports {prdata* pready pslverr}]

# ANALOG TOP
set_output_delay 5.0 -clock ref_clk [get_ports {band* ratio* icp* ring_en pump_en preset div_rstb lock loss_of_lock cal_fail}]

# Comparator and phase flags arrive at any time and go straight into synchronisers
set_false_path -from [get_ports {ph_early ph_late vc_low vc_high}]

# The reset asserts at any time and releases through a synchroniser in each domain
set_false_path -from [get_ports rst_n]
