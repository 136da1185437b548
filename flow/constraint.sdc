current_design dewtrip_decoder

# virtual clock
# the code pins are static and the selector settles over microseconds, so the 10 ns period is only
# a bound that keeps every decode path timed. a pin may change anywhere from the edge to 2 ns after
# it, and an output must be settled 2 ns before the next edge
create_clock -name virtual -period 10
set_input_delay -max 2 -clock virtual [all_inputs]
set_input_delay -min 0 -clock virtual [all_inputs]
set_output_delay -max 2 -clock virtual [all_outputs]
set_output_delay -min 0 -clock virtual [all_outputs]

# pin drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y [all_inputs]
set_load 0.005 [all_outputs]
