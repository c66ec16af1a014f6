current_design kayshape_seq

# CLOCK
create_clock -name clk -period 50.0 [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]

# DECISIONS FROM THE ANALOG BLOCK
# cmp_hi[0] and cmp_lo[0] change 0.5 to 3 ns after the falling edge and are taken on the rising edge;
# cmp_hi[1], cmp_lo[1] and ds_bit change 0.5 to 3 ns after the rising edge and are taken on the falling edge.
set_input_delay -clock clk -clock_fall -max 3.0 [get_ports {cmp_hi[0] cmp_lo[0]}]
set_input_delay -clock clk -clock_fall -min 0.5 [get_ports {cmp_hi[0] cmp_lo[0]}]
set_input_delay -clock clk -max 3.0 [get_ports {cmp_hi[1] cmp_lo[1] ds_bit}]
set_input_delay -clock clk -min 0.5 [get_ports {cmp_hi[1] cmp_lo[1] ds_bit}]

# EN is asynchronous and only clears the synchroniser and the registers behind it.
set_input_delay -clock clk -max 5.0 [get_ports en]
set_input_delay -clock clk -min 0.0 [get_ports en]
set_false_path -from [get_ports en]

# ROLE BITS AND WORD
# swdrv latches a role bit at least 20 ns after it leaves; the host reads the word on VALID.
set_output_delay -clock clk -max 5.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs]
set_load 0.02 [all_outputs]
