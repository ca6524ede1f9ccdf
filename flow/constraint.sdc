# arutrim_csa trim search: the bench clock and the ports' budgets.
current_design trim_search

# 500 MHz, the bench clock of rtl/tot_typical.svh (ARUTRIM_CLK_PS); the flow bench checks the two agree
set clk_period 2.0
set clk_io_pct 0.2

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.05 [get_clocks clk]

# start and rst_n come from the system's logic on the same clock
set_input_delay  [expr {$clk_period * $clk_io_pct}] -clock clk [get_ports {start rst_n}]
# hit is the discriminator's output, asynchronous to clk: it enters through the two-flop
# synchroniser (hit_m, hit_s), so no path from it is timed
set_input_delay  0 -clock clk [get_ports hit]
set_false_path -from [get_ports hit]
# code, inj and the flags drive the channel's trim DAC and injector, and the system's logic
set_output_delay [expr {$clk_period * $clk_io_pct}] -clock clk [all_outputs]
set_load 0.01 [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {start rst_n hit}]
