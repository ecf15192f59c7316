# Constraints of the routed block clksel_bank (abtgate specification, section 8).
# Read by the OpenROAD flow (SDC_FILE) and by the sign-off timing run (make K-sta);
# make K-sdc compares every value here with the specification's text.

# Section 8.2: one virtual clock, delays, input transition and output load on every data port.
create_clock -name vclk -period 2.5
set_input_delay 0.5 -clock vclk [all_inputs]
set_output_delay 0.5 -clock vclk [all_outputs]
set_input_transition 0.1 [all_inputs]
set_load 0.005 [all_outputs]

# Section 8.3: derates on cell delays.
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -cell_delay 0.95

# Section 8.4: limits. Max capacitance is the Liberty's max_capacitance of each output pin, so none is set here.
set_max_transition 1.5 [current_design]
set_max_fanout 10 [current_design]
