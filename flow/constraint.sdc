# Kudra logic: CLK200 from the lane and the core clock divided from it

# clocks
create_clock -name CLK200 -period 5 [get_ports clk200]

# The gearbox's register divides CLK200 by two. We put the core clock on the
# delay cell that the flow adds after it (clk_core_root), because the tree
# builder crashes on a generated clock at the register's own output.
create_generated_clock -name clk_core -source [get_ports clk200] -divide_by 2 [get_pins clk_core_root/X]

# The register bus host is clocked from the clk_core port, so the bus is timed
# against a clock on that port. It is created once the tree is built, since the
# tree builder would take the port for a root of its own. Before that the bus
# counts from the core registers.
set tree_built [expr {[info exists ::clock_tree_built] && $::clock_tree_built}]
if {$tree_built} {
    create_generated_clock -name clk_core_port -source [get_ports clk200] -divide_by 2 [get_ports clk_core]
}

# The gearbox changes its words only on the CLK200 edge where clk_core falls,
# never on the one where the core registers capture, so the next change after a
# capture edge comes a CLK200 period later.
set_multicycle_path -hold 1 -start -from [get_cells {cdr.gearbox.data_word* cdr.gearbox.edge_word*}] -to [get_clocks clk_core]

# The setup uncertainty also covers the 15.6 ps by which one step of the data
# interpolator shortens a CLK200 and a core period, as happens every core cycle
# while calibration turns the interpolators.
set_clock_uncertainty -setup 0.1 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# on-chip variation
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_max_fanout 8 [current_design]

# port budgets from the mean clock arrival at the registers
source /opt/signoff/sdc.tcl
set word_clock [at_mean_arrival CLK200]
set core_clock [at_mean_arrival clk_core]

# The demux words change 2.80264 to 2.861 ns after CLK200 rises at ss_1v14_105c
# and 2.90678 to 2.93614 ns at ff_1v26_m5c (demux bench, word_delay_min_ns and
# word_delay_max_ns, clean-clone CI run of the drawn pair, schematic netlists).
# The gearbox captures them on the next rising edge.
set words [get_ports {data_in[*] edge_in[*]}]
set_input_delay {*}$word_clock -max 2.94 $words
set_input_delay {*}$word_clock -min 2.80 $words

# The bus host gets 40 % of the period on either side of the port. Its hold
# budget is zero from the port's own edge, which comes before the core registers'.
set bus_clock [expr {$tree_built ? {-clock clk_core_port} : $core_clock}]
set bus_inputs [get_ports {reg_address[*] reg_write_data[*] reg_write reg_read}]
set bus_outputs [get_ports {reg_read_data[*] reg_error}]
set_input_delay {*}$bus_clock -max 4.0 $bus_inputs
set_input_delay {*}$bus_clock -min 0.0 $bus_inputs
set_output_delay {*}$bus_clock -max 4.0 $bus_outputs
set_output_delay {*}$bus_clock -min 0.0 $bus_outputs

# The reset is asynchronous and reaches only the two synchroniser registers,
# which release it on a CLK200 edge; that release is timed as a normal path.
# The port keeps a bound on its assertion and no hold check.
set_max_delay 5.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# The synchroniser releases the reset on a CLK200 edge while the divider is
# still held at zero, so the first core clock edge after it comes one CLK200
# period later, as it does for the gearbox words.
set_multicycle_path -hold 1 -start -from [get_cells reset_sync*] -to [get_clocks clk_core]

# The interpolator weights, trims and CAL are static levels for the lane, so
# they only need to settle well inside one core period.
set afe_outputs [get_ports {cal pid_pol[*] pid_wt[*] pie_pol[*] pie_wt[*] trim_d0[*] trim_e0[*] trim_d1[*] trim_e1[*]}]
set_output_delay {*}$core_clock -max 4.0 $afe_outputs
set_output_delay {*}$core_clock -min 0.0 $afe_outputs
