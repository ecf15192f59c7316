# Constraints of the routed block clksel_bank (abtgate specification, section 8).
# Read by the OpenROAD flow (SDC_FILE) and by the sign-off timing run (make K-sta);
# make K-sdc compares every value here with the specification's text.
#
# The tri-state bus z8 (bit 8 of block/clksel_bank.v): two abtgate__einvp_1, tri0 and tri1, drive the one
# net z8; tri1 is enabled by sb2 (s2 buffered) and tri0 by sn2, sb2 inverted by the abtgate__inv_1 sinv2.
# The enables are complementary, so the two drivers are never both enabled in a settled state; they
# overlap only for sinv2's delay after an edge of sb2. No constraint is set for the bus: its paths (A -> Z
# and TE -> Z of each driver, then obuf8 to y8) are timed as every other path, under the values below.
# The tie cell abtgate__conb_1 tie0 (bit 9) holds the select of mux9 high and its input I0 low; no
# constraint is set for it either.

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
