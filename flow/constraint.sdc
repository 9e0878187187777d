# clocks
create_clock -name CLK_CTRL -period 40.0 [get_ports CLK_CTRL]   ;# REF / 4, 25 MHz
create_clock -name CLK_WD -period 5.0 [get_ports CLK_WD]        ;# FB / 4 at 800 MHz
set_clock_uncertainty -setup 0.10 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]
set_clock_transition 0.15 [all_clocks]

# 5 % derate, cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__dfxtp_1 -pin Q [get_ports {CLK_CTRL CLK_WD}]   ;# refdiv4's kit flops
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]
set_load 0.020 [all_outputs]   ;# a few analog gates and their wire

set bus_in [get_ports {BUS_ADDR[*] BUS_WDATA[*] BUS_WE}]
set analog_out [get_ports {INIT PRE[*] BAND[*] CPT[*] RCT[*] RATIO[*] FUP}]
set flags_out [get_ports {LOL FAIL}]
set wd_out [get_ports {HOLD LOCK REFLOST}]

# register bus: host flops on CLK_CTRL
set_input_delay -clock CLK_CTRL -max 20.0 $bus_in
set_input_delay -clock CLK_CTRL -min 1.0 $bus_in
set_output_delay -clock CLK_CTRL -max 10.0 [get_ports {BUS_RDATA[*]}]
set_output_delay -clock CLK_CTRL -min 0.0 [get_ports {BUS_RDATA[*]}]

# codes and strobes to the analog side: settled in half a cycle
set_output_delay -clock CLK_CTRL -max 20.0 [concat $analog_out $flags_out]
set_output_delay -clock CLK_CTRL -min 0.0 [concat $analog_out $flags_out]

# watchdog's outputs: within a CLK_WD cycle
set_output_delay -clock CLK_WD -max 2.0 $wd_out
set_output_delay -clock CLK_WD -min 0.0 $wd_out

# chain code A and RST_N: asynchronous, into two-flop synchronisers
set async_in [get_ports {A[*] RST_N}]
set_input_delay -clock CLK_CTRL 0.0 $async_in
# asynchronous inputs: bounded wire to the first stage
set_max_delay -ignore_clock_latency 5.0 -from $async_in
# asynchronous inputs: no hold relation
set_false_path -hold -from $async_in

# clock crossing: Johnson count, synchronised; bounded to one CLK_WD cycle
set_max_delay -ignore_clock_latency 5.0 -from [get_clocks CLK_CTRL] -to [get_clocks CLK_WD]
# clock crossing: REFLOST, synchronised and at the ports; bounded to one CLK_WD cycle
set_max_delay -ignore_clock_latency 5.0 -from [get_clocks CLK_WD] -to [get_clocks CLK_CTRL]
# clock crossing: no hold relation between the two clocks
set_false_path -hold -from [get_clocks CLK_CTRL] -to [get_clocks CLK_WD]
# clock crossing: no hold relation between the two clocks
set_false_path -hold -from [get_clocks CLK_WD] -to [get_clocks CLK_CTRL]
# clock crossing: STATUS.LOCK holds REFLOST's unsynchronised term; one CLK_WD cycle past the bus's budget
set_max_delay -ignore_clock_latency 15.0 -from [get_clocks CLK_WD] -to [get_ports {BUS_RDATA[*]}]
