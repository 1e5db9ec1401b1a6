# Code register, SPI mode 0 at 20 MHz
current_design stoic_bias_regs

set period 50.0

create_clock -name sck -period $period [get_ports SCK]

# PCODE takes the frame at the rising CSB, which the controller raises from its falling SCK no
# sooner than half a period after the frame's last rising SCK. CSB is timed as a clock in phase
# with SCK all the same: that gives the frame 50 ns rather than 25, against paths of about 4 ns,
# and on SCK's falling edge the tree builder padded the gate that joins CSB and RSTN with over a
# hundred delay buffers, which broke placement.
create_clock -name csb -period $period [get_ports CSB]

set_clock_uncertainty -setup 0.25 [all_clocks]
set_clock_uncertainty -hold 0.1 [all_clocks]

# Assumed controller: it drives SDI and CSB from its falling SCK, within 0 to 10 ns including the
# board, with CSB at least half a period from any rising SCK, and it samples SDO at its rising SCK
# with 10 ns of setup and no hold time.
set_input_delay -clock sck -clock_fall -max 10.0 [get_ports {SDI CSB}]
set_input_delay -clock sck -clock_fall -min 0.0 [get_ports {SDI CSB}]
set_output_delay -clock sck -max 10.0 [get_ports SDO]
set_output_delay -clock sck -min 0.0 [get_ports SDO]

# CSB also clears the frame's edge flag and read-back count. Those edges are timed as data from
# the input delay above, so the csb clock stops at the clears and is not timed into them.
set frame_clears [get_pins {in_frame*/RESET_B sent*/RESET_B}]
set_sense -stop_propagation -clocks [get_clocks csb] $frame_clears
set_false_path -from [get_clocks csb] -to $frame_clears

# The read-back count is released while SCK is idle low, and a rising SCK always comes between
# that release and the count's first falling edge, so no falling SCK coincides with it.
set_false_path -hold -from [get_ports CSB] -to [get_pins sent*/RESET_B]

# The macro's level shifters take PCODE as static levels, so it need only settle within a period.
set_output_delay -clock csb 0.0 [get_ports {PCODE[*]}]

# RSTN comes from the chip's power-on reset, released while the SPI bus is idle.
set_false_path -from [get_ports RSTN]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
