current_design trim_search

# the macro's cycle
create_clock -name clk -period 20 [get_ports clk]

# Q settles by the close of QLE, 10.6 ns after the edge at ss and 0 C
set_input_delay 12 -clock clk [get_ports {q[*]}]
set_input_delay 4 -clock clk [get_ports {start rst_n}]

# the macro registers its inputs at the rising edge and needs WE held 0.2 ns after it
set_output_delay 2 -clock clk [get_ports {we rf a[*] d[*] trim[*]}]
set_output_delay -min -0.2 -clock clk [get_ports {we rf a[*] d[*] trim[*]}]
set_output_delay 4 -clock clk [get_ports {busy done fail edge_found code[*]}]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
