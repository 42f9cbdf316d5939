source $::env(HK_FLOW_DIR)/magic_load.tcl
drc style drc(full)
drc euclidean on
drc check
drc catchup
foreach {why boxes} [drc listall why] {
    puts "drc: [llength $boxes] x $why"
}
puts "hk drc_count [drc list count total]"
quit -noprompt
