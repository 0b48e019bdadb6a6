# kalvo_tmctl timing constraints: the test-mode controller, clocked by the tester's TCK (VCCD).
# Read by the stock OpenROAD flow (SDC_FILE in flow/config.mk) and by the slack measurement of
# flow/flow.py, one corner at a time, on the routed design.

current_design kalvo_tmctl

# TCK: 50 ns (20 MHz). The benches and the tester's trim clock it at 1 MHz; 20 MHz is the top of
# what a production tester's digital channels run a serial test port at, so a faster tester
# still meets timing, and the period stays long enough that the flow does not upsize a
# 23-register controller that idles at 1 MHz.
set period 50.0
create_clock -name TCK -period $period [get_ports TCK]
# Tester jitter and the tree's estimate before CTS: 0.2 ns on setup, 0.05 ns on hold.
set_clock_uncertainty -setup 0.2 [get_clocks TCK]
set_clock_uncertainty -hold 0.05 [get_clocks TCK]

# 5 % on-chip variation on every cell and net delay: early paths 5 % faster, late 5 % slower.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Inputs. The tester drives TDI and RST_N on TCK's falling edge (half a period before the
# rising edge that samples them; RST_N is released while TCK is low), within 10 % of the period
# of that edge. TRIM is the fuse code, static once VCCD is up; it is held to the same window,
# since it reaches CODE through the override mux.
set inputs [get_ports {TDI RST_N TRIM[*]}]
set_input_delay -clock TCK -max [expr {0.6 * $period}] $inputs
set_input_delay -clock TCK -min [expr {0.4 * $period}] $inputs

# Outputs. SEL and CODE drive level shifters (kalvo_ls) into the test mux and the trim selector;
# nothing samples them, but they settle within 20 % of the period after TCK, so the mux's
# break-before-make gap of one TCK stays whole.
set outputs [all_outputs]
set_output_delay -clock TCK -max [expr {0.2 * $period}] $outputs
set_output_delay -clock TCK -min 0.0 $outputs

# The tester's pins arrive through the pad ring: a buf_4 drive. Each output carries one level
# shifter's input (about 10 fF of gate) and its wire: 20 fF.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.02 $outputs
