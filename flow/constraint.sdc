current_design sd_ctrl

# CLOCKS
# The pins are timed against CLK at the macro's pin (clk_pin, virtual). The
# logic's clock port is fed by the clock gate in galley_sigma (an and2_2 into
# about 50 fF), 0.13 to 0.30 ns behind the pin over the fast and slow
# libraries, which the source latency covers with some room for its wire.
set clk_period 31.25
create_clock -name clk_pin -period $clk_period
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_latency -source -early 0.12 [get_clocks clk]
set_clock_latency -source -late 0.35 [get_clocks clk]
set_clock_uncertainty -setup 0.2 [get_clocks {clk clk_pin}]
set_clock_uncertainty -hold 0.05 [get_clocks {clk clk_pin}]

# DERATES
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# DRIVERS AND LOADS
# CLK, PD, TEST and TRIM come from the macro's pins. q comes from the
# comparator's SR latch, whose output inverter (2/1 um) is about a buf_2.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {pd test trim_in[*]}]
set_driving_cell -lib_cell sg13g2_and2_2 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports q]
# Each output is taken as a line across the macro, about 300 um, which the
# macro's wire estimates put at 20 to 30 fF.
set_load 0.03 [all_outputs]

# COMPARATOR
# The comparator bench checks q 14.05 ns after the comparator's clock rises,
# and q is given 14 ns here, counted from CLK. That leaves DOUT's
# falling-edge register 1.6 ns for the wire and its setup. clkgen's few gates
# from CLK to p1 are not counted, which is safe only while the comparator
# decides well inside phase 1. q changes only after phase 1 starts and the SR
# latch holds it through phase 2, so its earliest change is taken at CLK.
set_input_delay -clock clk_pin -max 14.0 [get_ports q]
set_input_delay -clock clk_pin -min 0.0 [get_ports q]

# TEST AND TRIM PINS
# The tester drives these from its own copy of CLK. Half a period covers its
# skew and settling, and the earliest change is taken at the CLK edge itself.
set_input_delay -clock clk_pin -max [expr {$clk_period / 2}] [get_ports {test trim_in[*]}]
set_input_delay -clock clk_pin -min 0.0 [get_ports {test trim_in[*]}]

# POWER-DOWN
# PD is asynchronous to CLK and only clears the two synchroniser stages. Its
# release there may come at any time, which is what the stages absorb, so
# removal is not checked and recovery is replaced by a 5 ns bound that keeps
# the net short. The input delay only gives the port its clock. The registers
# behind the synchroniser are cleared by wake[1] and keep their clocked
# recovery and removal checks.
set_input_delay -clock clk_pin 0.0 [get_ports pd]
set_max_delay 5.0 -ignore_clock_latency -from [get_ports pd]
set_false_path -hold -from [get_ports pd]

# OUTPUTS
# DOUT changes at the start of phase 2 and is taken outside the macro at the
# next rising CLK edge. Its line and the receiver's setup get 5 ns of that
# half period, and the receiver's hold is met at the edge.
set_output_delay -clock clk_pin -max 5.0 [get_ports dout]
set_output_delay -clock clk_pin -min 0.0 [get_ports dout]
# READY and TRIM are levels into the bias legs and the pins, with no register
# behind them. They must settle within the half period in which they change.
set_output_delay -clock clk_pin -max [expr {$clk_period / 2}] [get_ports {ready trim[*]}]
set_output_delay -clock clk_pin -min 0.0 [get_ports {ready trim[*]}]
