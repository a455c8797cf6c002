current_design pipvane_ctrl

set period 20.0
set input_max 4.0
set input_min 1.0
set output_max 4.0
set output_min 0.0

create_clock -name clk -period $period [get_ports clk]

# chip-level launch and capture around the block
# rst_n and enable are timed like the other inputs, because they are driven from
# clk at the chip level and their release is synchronised inside. chop_en and
# chop_sel pass through a synchroniser, but are timed the same way in case clk
# drives them. enable also clocks the wake flag, which has no clock of its own
# here because settle_ctrl reads it only on the third edge of clk after enable rises
set inputs [get_ports {rst_n resettle settle_sel[*] chop_en chop_sel enable}]
set outputs [get_ports {fast_settle ready chop hold acquire}]
set_input_delay -clock clk -max $input_max $inputs
set_input_delay -clock clk -min $input_min $inputs
set_output_delay -clock clk -max $output_max $outputs
set_output_delay -clock clk -min $output_min $outputs

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.01 $outputs

set_timing_derate -early 0.95
set_timing_derate -late 1.05
