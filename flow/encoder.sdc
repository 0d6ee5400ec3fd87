current_design encoder

# CLOCK
# clk rises 1.5 ns ahead of ph2, with the 100 ps edges of the phases.
create_clock -name clk -period 50.0 [get_ports clk]
set_input_transition 0.1 [get_ports clk]

# DRIVERS
# The worst of make driver-timing at ss_hot and ss_cold (flow/driver_timing.sp, whole stage, d_cosim
# delay 1.39 ns), each figure taken at its own worst corner. The mid-select NOR answers an up or dn
# line in at most 0.134 ns (ss_cold), and ph2late rises at least 0.298 ns after ph2 (ss_hot). A select
# line loads 40.6 fF (ss_hot), drivers' gates and 100 um of route together, and t3 has 20 to 80 %
# edges of up to 0.297 ns on its own route (ss_cold).
set drivers_delay [expr {0.134 - 0.298}]
set select_load 0.0406
set decision_transition 0.297

# INPUTS
# The comparators decide after ph1e falls, 2.0 ns before clk, are valid 0.5 ns before it and hold
# until ph1e falls again, 48 ns after it.
set decisions [get_ports therm*]
set_input_delay -clock clk -max 49.5 $decisions
set_input_delay -clock clk -min 48.0 $decisions
set_input_transition $decision_transition $decisions

# Reset is released 10 ns into the cycle, 36 ns after clk, as in the transistor runs.
set_input_delay -clock clk 36.0 [get_ports rst_n]
set_input_transition 0.1 [get_ports rst_n]

# OUTPUTS
# The select must pass the mid-select NOR before ph2late opens the gates, 1.5 ns after clk plus the
# delay of ph2late. The drivers are done with it once ph2late falls, 28 ns ahead of the next clk,
# so a change from the clk edge on is safe.
set selects [get_ports {up* dn*}]
set_output_delay -clock clk -max [expr {50.0 - 1.5 + $drivers_delay}] $selects
set_output_delay -clock clk -min 0.0 $selects

# code drives nothing in the stage. It is taken with the residue when ph2 falls, 21.5 ns after clk.
set codes [get_ports code*]
set_output_delay -clock clk -max [expr {50.0 - 21.5}] $codes
set_output_delay -clock clk -min 0.0 $codes

# Every output is taken to load as a select line does.
set_load $select_load [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
