# ash_ctrl constraints (OpenROAD flow, slow and fast corners)
current_design ash_ctrl

set clk_period 71.43

# CKSW at 14 MHz, from ash_clkgen's buf_2
create_clock -name cksw -period $clk_period [get_ports cksw]
set_clock_uncertainty 0.05 [get_clocks cksw]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports cksw]

# 5 % on cells and nets, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {cmp rst_n test}]
# ash_swdrv's NAND inputs and the route to the macro
set_load 0.010 [all_outputs]

# cmp: the latch's held decision. It moves only after CKSW's edge (the strobe at CLK rising,
# 1.5 ns earlier, resolves after it, as the controller's bench has it) and is decided, or
# forced, by CLK falling: half a period less CKSW's 1.5 ns.
set_input_delay -clock cksw -min 0.0 [get_ports cmp]
set_input_delay -clock cksw -max [expr {$clk_period / 2 - 1.5}] [get_ports cmp]

# rst_n: asynchronous; its release reaches every flop within 5 ns, no hold
set_max_delay 5.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# test: a mode pin, held over many conversions; read once a conversion, at the edge into phase 0
set_false_path -from [get_ports test]

# SW, DSEL, AZ, TRK reach ash_swdrv, whose gates MEN makes 1.5 ns after CKSW (CLK + 1.5 and + 3 ns).
# The output delay stands for what the window leaves: SW must settle within 0.70 ns of CKSW at this
# pin, the CKSW-to-MEN window that the edge bench measured at the slow corner after ash_swdrv's own
# delay (edge.ctrl_window_min_ns, ss_cold and ss_hot). Clocks propagate from the pin, so the tree's
# latency counts against the window. The fast corner's own window (0.42 ns, ff_cold) is not held:
# one output delay serves both corners. Hold: no new value before the edge (the old groups opened
# 0.5 ns before it).
set ctrl_window 0.70
set fast_out [get_ports {sw[*] dsel[*] az trk}]
set_output_delay -clock cksw -max [expr {$clk_period - $ctrl_window}] $fast_out
set_output_delay -clock cksw -min 0.0 $fast_out

# DOUT, DRDY, UNC: read by the host at DRDY, within half a period
set slow_out [get_ports {dout[*] drdy unc}]
set_output_delay -clock cksw -max [expr {$clk_period / 2}] $slow_out
set_output_delay -clock cksw -min 0.0 $slow_out
