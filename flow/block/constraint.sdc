current_design isofeed_block

set clk_period 4.0
create_clock -name core_clock -period $clk_period [get_ports clk]
set_input_delay [expr $clk_period * 0.2] -clock core_clock [get_ports {a[*] b[*] ci}]
set_output_delay [expr $clk_period * 0.2] -clock core_clock [all_outputs]
set_false_path -from [get_ports vref]
