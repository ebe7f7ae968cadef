# ikatrim_logic constraints
source /opt/signoff/sdc.tcl

create_clock -name CLK -period 10 [get_ports CLK]

# Derates
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# Drivers and loads
set data_inputs [get_ports {D[*] LOAD}]
set switches [get_ports {SW_A_N[*] SW_B_N[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]

# Each output drives one pfet_01v8_lvt steering gate of up to W 16 um, L 0.35 um
# (about 55 fF), plus its wire into the array.
set_load 0.07 $switches

# Port budgets
# D and LOAD come from a register of the host on the same clock. We leave the host
# 6 ns for its clock-to-output and logic, and take the minimum as a host flop
# driving the pin directly at the fast corner (0.2 ns).
set outside [at_mean_arrival CLK]
set_input_delay {*}$outside -max 6.0 $data_inputs
set_input_delay {*}$outside -min 0.2 $data_inputs

# No register captures the switch gates. We reserve 4 ns of the period for the
# wire into the array and the gate's own edge, so every branch has moved within
# 6 ns of the clock edge, and a minimum of 0 keeps the hold check at the port.
set_output_delay {*}$outside -max 4.0 $switches
set_output_delay {*}$outside -min 0.0 $switches

# RST_N is asynchronous to CLK, so it gets a bound from the pin to every flop
# rather than a recovery check, which keeps the reset net buffered and timed.
# Removal is cut because RST_N must be released with LOAD low. Each flop's hold
# mux then feeds back its own 0, so a release close to an edge still leaves
# code 0.
set_max_delay -ignore_clock_latency 3.0 -from [get_ports RST_N]
set_false_path -hold -from [get_ports RST_N]

# EN powers the analog blocks up and down with no clock. PWR and PWR_N each drive
# the gates of every power-down switch, about 1 pF with their wires, and must
# follow EN within 10 ns; the analog wake-up takes microseconds after that.
set power [get_ports {PWR PWR_N}]
set_load 1.0 $power
set_max_delay 10.0 -from [get_ports EN] -to $power
