current_design ctrl_top

# CLOCK
# Times are in ps and loads in fF, the units of the ASAP7 Liberty, where signoff's
# figures are in ns. Every register moves on the falling edge of ref_clk. The port
# budgets below count from its rising edge at the port, where the analog blocks
# see it.
set period 2500
create_clock -name ref_clk -period $period [get_ports ref_clk]
set_input_transition 20 [get_ports ref_clk]

# Reference jitter and the reference buffer's duty-cycle error, which every
# half-cycle port path sees.
set_clock_uncertainty -setup 100 [get_clocks ref_clk]
set_clock_uncertainty -hold 20 [get_clocks ref_clk]

# The flow reads this file again once the tree is built, and so do the reports on
# the routed design.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks ref_clk]
}

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVE AND LOAD
set data_inputs [list early {cnt[*]} {bus_addr[*]} {bus_wdata[*]} bus_write rst_n]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [get_ports $data_inputs]

# An analog input stage and its wire. The band bits drive the ring's switch gates,
# 16 fins for band[0] doubling to 512 for band[5], at 0.068 fF a fin.
set_load 2 [all_outputs]
for {set bit 0} {$bit < 6} {incr bit} {
  set_load [expr {2 + 1.1 * (1 << $bit)}] [get_ports "band\[$bit\]"]
}

# INPUTS
# early: in lock both detector edges trail the rising edge by about 100 ps (the
# injection pulse centre is 84 ps after it at ss_hot), and the latch decides within
# 70 ps. The rest of the budget is for a slow decision near balance. The decision is
# held until the next rising edge.
set_input_delay -clock ref_clk -max 500 [get_ports early]
set_input_delay -clock ref_clk -min 0 [get_ports early]

# cnt: count_window reads the count two falling edges after cnt_en falls, and the
# divider holds it from about 1 ns after the rising edge that follows the fall, so
# the paths from it get two cycles. No capture of cnt happens at other edges.
set_input_delay -clock ref_clk -max 1000 [get_ports {cnt[*]}]
set_input_delay -clock ref_clk -min 0 [get_ports {cnt[*]}]
set_multicycle_path -setup 2 -from [get_ports {cnt[*]}]
set_multicycle_path -hold 1 -from [get_ports {cnt[*]}]

# Register bus and reset: a host register clocked on the rising edge of ref_clk
# beside the block. The bus is sampled at the falling edge, and the host takes 40%
# of that half period. rst_n reaches only the two flops of the reset synchroniser,
# whose recovery and removal checks take the same budget. The synchronised reset
# is a register output, timed into every register like any other falling-edge path.
set bus_inputs [get_ports [list {bus_addr[*]} {bus_wdata[*]} bus_write rst_n]]
set_input_delay -clock ref_clk -max 500 $bus_inputs
set_input_delay -clock ref_clk -min 0 $bus_inputs

# OUTPUTS
# inj_en gates the injection NAND, so it settles ahead of the rising edge that makes
# the next pulse and holds past the end of the pulse (50 ps at most).
set_output_delay -clock ref_clk -max 500 [get_ports inj_en]
set_output_delay -clock ref_clk -min -100 [get_ports inj_en]

# Ring codes, divider controls and count enable settle ahead of the next detector
# decision, with the ring's switch and plate settled for most of the period.
set ring_outputs [get_ports [list {band[*]} {fine[*]} {n_sel[*]} div_rst cnt_en]]
set_output_delay -clock ref_clk -max 500 $ring_outputs
set_output_delay -clock ref_clk -min 0 $ring_outputs

# The regulator's reference bypass, which is static once the precharge has ended.
set_output_delay -clock ref_clk -max 500 [get_ports ref_fast]
set_output_delay -clock ref_clk -min 0 [get_ports ref_fast]

# Status and read data: sampled by the host on the rising edge.
set host_outputs [get_ports [list lock lol cal_fail {bus_rdata[*]}]]
set_output_delay -clock ref_clk -max 500 $host_outputs
set_output_delay -clock ref_clk -min 0 $host_outputs
