# Clock generator logic constraints

current_design clockgen_logic

# Clocks
# lclk is the reference halved, 98.4375 MHz at the highest reference of
# 196.875 MHz. div8 and div64 are the tank divided by 8 and 64, taken at
# 6.84 GHz, a little above the 6.83 GHz that the tank reaches at the fast
# corner. div16 and div32 clock no register.
set lclk_period 10.158
set div8_period 1.17
set div64_period [expr {8 * $div8_period}]

create_clock -name lclk -period $lclk_period [get_ports lclk]
create_clock -name div8 -period $div8_period [get_ports div8]
create_clock -name div64 -period $div64_period [get_ports div64]

# div64 switches three TSPC stages after a div8 rising edge, never less than
# the 80 ps of the input delays below. This places its edges, where it
# reaches the levels register as a clock, no earlier than its data.
set_clock_latency -source 0.08 [get_clocks div64]

# Derates
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# Divider levels
# div16, div32 and div64 step one to three TSPC stages after each div8 rising
# edge, 80 ps at the least and 750 ps for the whole ripple, and the levels
# register reads them on the next div8 rising edge. These delays time div64
# as data only.
set divider_levels [get_ports {div16 div32 div64}]
set_input_delay -clock div8 -min 0.08 $divider_levels
set_input_delay -clock div8 -max 0.75 $divider_levels

# Register bus
# The bus master runs on lclk beside the logic. It keeps 30% of the period
# for its clock-to-output and wires on the way in, and 30% for its setup and
# wires on the way back.
set bus_inputs [get_ports {bus_addr* bus_wdata* bus_write bus_read}]
set bus_outputs [get_ports {bus_rdata* bus_error}]
set_input_delay -clock lclk -max [expr {0.3 * $lclk_period}] $bus_inputs
set_input_delay -clock lclk -min 0.0 $bus_inputs
set_output_delay -clock lclk -max [expr {0.3 * $lclk_period}] $bus_outputs
set_output_delay -clock lclk -min 0.0 $bus_outputs

# Control outputs
# The analog blocks take these as levels, so half the period is left for the
# long wires to them.
set control_outputs [get_ports {enable_bias enable_vco enable_pfd enable_buf band* trim* force_low force_mid force_high locked}]
set_output_delay -clock lclk -max [expr {0.5 * $lclk_period}] $control_outputs
set_output_delay -clock lclk -min 0.0 $control_outputs

# Reset
# rst_n is asynchronous and reaches only the three reset synchronisers, which
# release each domain on its own clock. Its paths keep a loose bound.
set_max_delay 2.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# Crossings into lclk
# The fine code and the coarse counts pass two-flop synchronisers. Each bit
# must reach its first stage within half a div8 period, the time between two
# steps of the fine code, so that no sample sees a later step without the
# earlier one. The coarse count in use has a sixteenth, the same half period,
# to spare before the sample.
set code_bound [expr {$div8_period / 2}]
set fine_first [get_cells phase.fine_sync.stage*]
set coarse_first [get_cells phase.coarse_sync.stage*]
set_max_delay $code_bound -ignore_clock_latency -from [get_clocks div8] -to $fine_first
set_false_path -hold -from [get_clocks div8] -to $fine_first
set_max_delay $code_bound -ignore_clock_latency -from [get_clocks div64] -to $coarse_first
set_false_path -hold -from [get_clocks div64] -to $coarse_first

# Watchdog crossings
# Single levels held for two cycles or more pass two-flop synchronisers both
# ways between lclk and div64. A bound of 1 ns, a tenth of either period,
# keeps their latency small. The stall flag reaches the bus through
# stalled_sync and is bound here with the others.
set watchdog_div64_first [get_cells {watchdog.heartbeat_sync.stage* watchdog.acknowledge_sync.stage*}]
set watchdog_lclk_first [get_cells watchdog.stalled_sync.stage*]
set_max_delay 1.0 -ignore_clock_latency -from [get_clocks lclk] -to $watchdog_div64_first
set_false_path -hold -from [get_clocks lclk] -to $watchdog_div64_first
set_max_delay 1.0 -ignore_clock_latency -from [get_clocks div64] -to $watchdog_lclk_first
set_false_path -hold -from [get_clocks div64] -to $watchdog_lclk_first

# Stall flag at the locked output
# stalled gates the locked port without a synchroniser, so that lock drops
# while lclk is stopped. The analog side takes locked as a level like the
# other controls, so this path alone is held to one lclk period, the output
# delay of locked included.
set stall_flag [get_cells watchdog.stalled\$*]
set_max_delay $lclk_period -ignore_clock_latency -from $stall_flag -to [get_ports locked]
set_false_path -hold -from $stall_flag -to [get_ports locked]
