# ==============================================================================
# constraint.sdc   Stage logic timing in one 50 ns period
# ==============================================================================

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------

create_clock -name ph2 -period 50.0 -waveform {25.0 48.0} [get_ports ph2]

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

set decision [get_ports {q1 q0 qb1 qb0}]

set_driving_cell -lib_cell sky130_fd_sc_hd__inv_8 -pin Y [get_ports ph2]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [get_ports rst_n]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y $decision

# The decision is referred to ph2's rise at 25 ns. It changes from ph1's rise
# (0 ns, 25 ns earlier) and is held from 24.5 ns (ph1's fall plus 1.5 ns).
set_input_delay -clock ph2 -max  -0.5 $decision
set_input_delay -clock ph2 -min -25.0 $decision

# The reset is released while ph1 is high, from 5 ns after ph1 rises, so the
# release stays clear of the registering edge 2 ns before ph1 rises.
set_input_delay -clock ph2 -max  -2.0 [get_ports rst_n]
set_input_delay -clock ph2 -min -20.0 [get_ports rst_n]

# ------------------------------------------------------------------------------
# Outputs
# ------------------------------------------------------------------------------

set selects [get_ports {sel1 sel0 selb1 selb0}]

set_load 0.020 $selects
set_load 0.005 [get_ports {code[*]}]

# The selects follow ph2 through one gate. Each must settle 2.0 ns after
# either ph2 edge: after the fall it must be low before ph1 rises at 50 ns
# (against the next rise at 75 ns), and after the rise it gets the same time
# (against the fall at 48 ns). The sampler has no register behind them, so
# they get no hold check.
set_output_delay -clock ph2 -clock_fall -max 21.0 $selects
set_output_delay -clock ph2 -max 25.0 -add_delay $selects

# The code must be valid half a period after the registering edge. The other
# half is left to the back end's wiring and setup.
set_output_delay -clock ph2 -clock_fall -max 25.0 [get_ports {code[*]}]
set_output_delay -clock ph2 -clock_fall -min  0.0 [get_ports {code[*]}]

# ------------------------------------------------------------------------------
# Derates
# ------------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05
