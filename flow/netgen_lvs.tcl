set layout [readnet spice $::env(HK_LAYOUT_SPICE)]
set source [readnet spice $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice]
readnet verilog $::env(HK_NETLIST) $source
lvs "$layout hk_ctrl" "$source hk_ctrl" $::env(PDK_ROOT)/sky130A/libs.tech/netgen/sky130A_setup.tcl $::env(HK_LVS_REPORT) -json
