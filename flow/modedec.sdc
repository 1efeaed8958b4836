# The mode and pd pins are static levels set by the receiver's control register; the decoder is
# combinational, so it is timed from that register's clock, taken as a virtual clock of 50 MHz (a control
# bus's rate).
create_clock -name vclk -period 20

# m2, m1, m0, pd: the register's clock-to-out and the route from the pads, 12 ns at most, 1 ns at least
set_input_delay -max 12 -clock vclk [all_inputs]
set_input_delay -min 1 -clock vclk [all_inputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]

# every output: the switches need 4 ns to turn on before the next edge; they hold no state, so no hold time
set_output_delay -max 4 -clock vclk [all_outputs]
set_output_delay -min 0 -clock vclk [all_outputs]

# loads in pF: s1b, s2b, s3b each gate an input switch's 250/0.35 pfet and a 100/0.15 clamp (~1.1 pF);
# s1, s2, s3 a 33/0.15 nfet and the well switches; sz1, sz1b the output selector and 500 um of wire;
# ap, apb the IS2 DAC's law switches; pdo, pdob the standby switches of four blocks across the macro (est.)
set_load 1.2 [get_ports {s1b s2b s3b}]
set_load 0.15 [get_ports {s1 s2 s3 sz1 sz1b ap apb}]
set_load 0.5 [get_ports {pdo pdob}]
