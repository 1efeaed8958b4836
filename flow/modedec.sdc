# the decoder is combinational on static pins, so time it from its control register's clock, a virtual 50 MHz.
create_clock -name vclk -period 20

# register clock-to-out and route
set_input_delay -max 12 -clock vclk [all_inputs]
set_input_delay -min 1 -clock vclk [all_inputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]

# switch turn-on, no hold
set_output_delay -max 4 -clock vclk [all_outputs]
set_output_delay -min 0 -clock vclk [all_outputs]

# router nfets and well switches, ~85 fF
set_load 0.1 [get_ports {s1 s2 s3}]
# local drivers and gate logic
set_load 0.02 [get_ports {s1b s2b s3b sz1 sz1b}]
# law switches, ~25 fF
set_load 0.04 [get_ports {ap apb}]
# standby lines across the macro
set_load 0.08 [get_ports {pdo pdob}]
