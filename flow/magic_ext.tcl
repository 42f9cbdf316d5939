source $::env(HK_FLOW_DIR)/magic_load.tcl
cd $::env(HK_EXT_DIR)
# connectivity alone: no capacitance, the slow part on a routed block
extract do local
extract no capacitance
extract no coupling
extract no resistance
extract no adjust
extract all
ext2spice lvs
ext2spice -o $::env(HK_LAYOUT_SPICE)
puts "hk extracted"
quit -noprompt
