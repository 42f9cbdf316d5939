source /opt/signoff/sdc.tcl

create_clock -name clk_ref -period 20 [get_ports clk_ref]
# fb, asynchronous to ref, at its fastest: the top band at ff, 1342 MHz, over N = 10 while
# calibration searches
create_clock -name fb -period 7 [get_ports fb]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

set apb_in  [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set apb_out [get_ports {prdata[*] pready pslverr}]
set afe_out [get_ports {bias_en prop_en band[*] dac_t[*] dac_b[*] div_p[*] div_s dcc[*] dcd_clk vco_byp lock lol}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# the bus: 30 % of the cycle each side, counted from the tree's mean arrival, since the SoC's registers
# sit behind a tree of their own; a read's data leaves 8 ns for the address decode
set outside [at_mean_arrival clk_ref]
set_input_delay  {*}$outside -max 6.0 $apb_in
set_input_delay  {*}$outside -min 0.5 $apb_in
set_output_delay {*}$outside -max 6.0 $apb_out
set_output_delay {*}$outside -min 0.0 $apb_out
# rst_n leaves the SoC's reset synchroniser on ref; early_f takes it on the falling edge
set_input_delay  {*}$outside -max 2.0 [get_ports rst_n]
set_input_delay  {*}$outside -min 0.5 [get_ports rst_n]

# the front end's controls; its blocks take ref ahead of any tree
set_output_delay -clock clk_ref -max 5.0 $afe_out
set_output_delay -clock clk_ref -min 0.0 $afe_out

# early leaves hk_bbpd 0.31 to 0.56 ns after ref rises (design review R14) and is taken on the
# falling edge, a half-cycle path
set_input_delay -clock clk_ref -max 1.0 [get_ports early]
set_input_delay -clock clk_ref -min 0.3 [get_ports early]

# crossings: each ends on a synchroniser's first stage, bounded, with no hold check
# fb's Gray count into g1: within one fb period, so that a sample sees one bit move
set_max_delay 5.0 -ignore_clock_latency -from [get_clocks fb] -to [get_pins {u_sync.g1*/D}]
set_false_path -hold -from [get_clocks fb] -to [get_pins {u_sync.g1*/D}]
# the watchdog's flag into d1, and into lock, whose reader synchronises it
set_max_delay 5.0 -ignore_clock_latency -from [get_clocks fb] -to [get_pins {u_lock.d1*/D}]
set_false_path -hold -from [get_clocks fb] -to [get_pins {u_lock.d1*/D}]
# (10 ns to the port holds the 5 ns of its output delay outside)
set_max_delay 10.0 -ignore_clock_latency -from [get_clocks fb] -to [get_ports lock]
set_false_path -hold -from [get_clocks fb] -to [get_ports lock]
# ref divided by 8 into the watchdog's t1
set_max_delay 5.0 -ignore_clock_latency -from [get_clocks clk_ref] -to [get_pins {u_lock.t1*/D}]
set_false_path -hold -from [get_clocks clk_ref] -to [get_pins {u_lock.t1*/D}]
# arm (bias_en) clears fb's domain at once; r1 takes its release, and rst_fb_n's D is r1, still 0 then
set_max_delay 5.0 -ignore_clock_latency -from [get_clocks clk_ref] -to [get_pins {u_sync.r1*/RESET_B u_sync.rst_fb_n*/RESET_B}]
set_false_path -hold -from [get_clocks clk_ref] -to [get_pins {u_sync.r1*/RESET_B u_sync.rst_fb_n*/RESET_B}]
# cmp, the detector's clocked comparator, runs on its own clock: its first register is its synchroniser
set_max_delay 5.0 -from [get_ports cmp]
set_false_path -hold -from [get_ports cmp]
