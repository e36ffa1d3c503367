# vista_logic timing, in ps and fF as the ASAP7 libraries are
current_design vista_logic

# Clocks
#
# div is shortest when a switch from 4.8 to 3.2 GHz puts modulus 11 on the divider for a
# cycle while the ring still runs in its 4.8 GHz band: at most one band step (9%) and 1.6%
# above 4.8 GHz once the filter is pulled back to vdd/2, 5.3 GHz over 11, 2.08 ns.
# Band search at ff tries band 16 first (4.71 GHz at vdd/2 over 12, 2.55 ns) and at most
# band 8 for 4.8 GHz (6.42 GHz over 19, 2.96 ns), and Kvco counts run in the chosen band
# at 0.65 vdd, so no state of the sequencer gives a shorter div cycle than 2 ns.
# Div is a pulse two ring periods wide, 380 ps at 5.3 GHz.
set clk_period 2000
set div_high 380
set ref_period 4000

create_clock -name div -period $clk_period -waveform [list 0 $div_high] [get_ports div]
create_clock -name ref_clk -period $ref_period [get_ports ref_clk]
set_clock_uncertainty -setup 20 [all_clocks]
set_clock_uncertainty -hold 10 [all_clocks]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
set_load 4 [all_outputs]

# Reset, asynchronous into each domain's reset_sync
set_false_path -from [get_ports rst_n]

# Register bus, synchronous to the reference
set bus_budget [expr {0.4 * $ref_period}]
set_input_delay -max $bus_budget -clock ref_clk [get_ports {reg_we reg_addr* reg_wdata*}]
set_input_delay -min 0 -clock ref_clk [get_ports {reg_we reg_addr* reg_wdata*}]
set_output_delay -max $bus_budget -clock ref_clk [get_ports reg_rdata*]
set_output_delay -min 0 -clock ref_clk [get_ports reg_rdata*]

# Sense flip-flop, clocked by refd, which is within the widest wide threshold (210 ps)
# of div in lock; sampled on the falling edge of div
set_input_delay -max 250 -clock div [get_ports sense]
set_input_delay -min -210 -clock div [get_ports sense]

# wide settles after refd: code-0 delay (250 ps at ss), two ring periods of the DTC's used
# span at 3.2 GHz (625 ps), the widest threshold and the latch; sampled on the falling edge
set_input_delay -max 1200 -clock ref_clk [get_ports wide]
set_input_delay -min 0 -clock ref_clk [get_ports wide]

# Divider modulus: p must settle within N - 8 ring periods of its div edge (3 periods at
# 3.2 GHz, 937 ps) and not move before 100 ps, the delay the loop bench runs the logic with
set_output_delay -max [expr {$clk_period - 900}] -clock div [get_ports p*]
set_output_delay -min -100 -clock div [get_ports p*]

# DTC code and pump trim matter only with the loop closed, where a div cycle is at least
# 11 ring periods at 3.2 GHz (3.44 ns). The code must be still 0.7 ns before the reference
# edge, which comes the DTC's delay (up to 875 ps) ahead of div, so it has 1.86 ns.
set_output_delay -max [expr {$clk_period - 1860}] -clock div [get_ports {code* trim*}]
set_output_delay -min -100 -clock div [get_ports {code* trim*}]

# Quasi-static controls and status, settled within a reference cycle
set_output_delay 0 -clock ref_clk [get_ports {band* icp* pre* wide_clear locked cal_fail band_fail}]

# Crossings between div and ref_clk
#
# Gray count, div to the falling reference edge: one bit moves at a time, so the bits'
# skew must stay under one div period
set gray_from [get_cells -regexp {edges\.gray\[.*}]
set gray_to [get_cells -regexp {edges\.gray_meta\[.*}]
set_max_delay $clk_period -ignore_clock_latency -from $gray_from -to $gray_to
set_false_path -hold -from $gray_from -to $gray_to

# Toggle-handshake buses: the holding register is still for at least two destination
# cycles before it is copied, so one div period bounds it
foreach crossing {profile_crossing readback_crossing} {
    set hold_from [get_cells -regexp "$crossing\\.hold\\\[.*"]
    set hold_to [get_cells -regexp "$crossing\\.destination_data\\\[.*"]
    set_max_delay $clk_period -ignore_clock_latency -from $hold_from -to $hold_to
    set_false_path -hold -from $hold_from -to $hold_to
}

# First stages of the two-flop synchronisers: the handshakes' request and acknowledge,
# the loop enables and the DTC's cal_fail
set_false_path -to [get_cells -regexp {.*synchroniser\.stage.*}]
set_false_path -to [get_cells -regexp {enable_crossing\.stage.*}]
