# haytank-clock control logic on sky130hd

# Clocks
create_clock -name clk_logic -period 16 [get_ports clk_logic]
create_clock -name clk_count -period 16 [get_ports clk_count]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers
# The clocks come from div_tspc stages and the status bits from the window
# comparators and the lock flop, whose output inverters are about the size of inv_1.
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y [get_ports {clk_logic clk_count above below in_window}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {reset_n reg_addr[*] reg_write reg_wdata[*]}]

# Loads
# coarse[2] switches four 20 um bank devices in the oscillator, about 0.16 pF
# with its wire, and the lower coarse bits are given the same.
set_load 0.16 [get_ports {coarse[*]}]
set_load 0.02 [get_ports {fine[*]}]
set_load 0.06 [get_ports force_mid]
set_load 0.03 [get_ports pump_en]
# half_en drives halfbuf's bias switch and enable inverter, about 7 fF, and its run across the IP
set_load 0.02 [get_ports half_en]
set_load 0.01 [get_ports {reg_rdata[*]}]

# Register interface
set register_inputs [get_ports {reg_addr[*] reg_write reg_wdata[*]}]
set_input_delay -clock clk_logic -max 4.8 $register_inputs
set_input_delay -clock clk_logic -min 0.5 $register_inputs
set_output_delay -clock clk_logic -max 4.8 [get_ports {reg_rdata[*]}]
set_output_delay -clock clk_logic -min 0 [get_ports {reg_rdata[*]}]

# Codes and enables for the analog blocks
set analog_controls [get_ports {coarse[*] fine[*] force_mid pump_en half_en}]
set_output_delay -clock clk_logic -max 8 $analog_controls
set_output_delay -clock clk_logic -min 0 $analog_controls

# Crossings
# The two clocks are divided from ref and fb, so they are asynchronous, and
# every path between them ends on a synchroniser's first stage. Each gets a
# data-path bound of half a period instead of a clock group, so that one sample
# of the Gray count never catches bits more than one count apart.
set crossing_ns 8
set count_to_logic [get_pins {window.gray_synchroniser.stage*/D watchdog.stall_synchroniser.stage*/D}]
set logic_to_count [get_pins {watchdog.heartbeat_synchroniser.stage*/D watchdog.acknowledge_synchroniser.stage*/D}]
set_max_delay $crossing_ns -ignore_clock_latency -from [get_clocks clk_count] -to $count_to_logic
set_false_path -hold -from [get_clocks clk_count] -to $count_to_logic
set_max_delay $crossing_ns -ignore_clock_latency -from [get_clocks clk_logic] -to $logic_to_count
set_false_path -hold -from [get_clocks clk_logic] -to $logic_to_count

# The watchdog's stall flag reaches pump_en and three status bits of reg_rdata
# without passing clk_logic, which has stopped by the time it is set. These
# paths are bounded to one period, output delay included, instead of being
# timed against clk_logic.
set stall_outputs [get_ports {pump_en reg_rdata[0] reg_rdata[1] reg_rdata[2]}]
set_max_delay 16 -ignore_clock_latency -from [get_pins {watchdog.stalled*/CLK}] -to $stall_outputs
set_false_path -hold -from [get_pins {watchdog.stalled*/CLK}] -to $stall_outputs

# Asynchronous inputs
# above, below and in_window change at any time and enter two-flop
# synchronisers, and reset_n is synchronised in each domain. Their input delay
# only marks them as clocked, and the bound replaces the cycle.
set asynchronous_inputs [get_ports {above below in_window reset_n}]
set_input_delay -clock clk_logic 0 $asynchronous_inputs
set_max_delay $crossing_ns -ignore_clock_latency -from [get_ports {above below in_window}] -to [get_pins {input_synchroniser.stage*/D}]
set_max_delay $crossing_ns -ignore_clock_latency -from [get_ports reset_n] -to [get_pins {logic_reset.*/RESET_B count_reset.*/RESET_B}]
set_false_path -hold -from $asynchronous_inputs
