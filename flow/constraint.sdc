current_design outphase_reg

set period 20.0
set inputs [get_ports {tdi tld rst_n}]
set outputs [get_ports {en_a en_b pd tdo}]

create_clock -name tck -period $period [get_ports tck]
set_clock_uncertainty -setup 0.2 tck
set_clock_uncertainty -hold 0.05 tck

# tester edges of 0.5 ns
set_input_transition 0.5 [all_inputs]
set_load 0.05 $outputs

# tester drives 1 to 4 ns after the rising edge of tck and samples 4 ns before the next one
set_input_delay -clock tck -max 4.0 $inputs
set_input_delay -clock tck -min 1.0 $inputs
set_output_delay -clock tck -max 4.0 $outputs
set_output_delay -clock tck -min 0.0 $outputs

# rst_n is asserted asynchronously but released by the tester like the other inputs, so its
# release is timed as recovery and removal at the flops

# 5 % on every cell and net delay
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05
