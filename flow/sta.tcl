read_db $::env(HK_ODB)
if {$::env(HK_ROLE) eq "netlist"} {
    # LVS's source: every cell with its supplies
    write_verilog -include_pwr_gnd $::env(HK_NETLIST)
    set block [ord::get_db_block]
    set um [expr {double([$block getDefUnits])}]
    set core [$block getCoreArea]
    set n 0
    set area 0.0
    foreach inst [$block getInsts] {
        set master [$inst getMaster]
        if {[$master getType] in {CORE_SPACER CORE_WELLTAP}} continue
        incr n
        set area [expr {$area + [$master getWidth] * [$master getHeight] / $um / $um}]
    }
    puts [format "hk cells %d area_um2 %.0f core_um2 %.0f" $n $area [expr {[$core dx] * [$core dy] / $um / $um}]]
    # Magic's deck leaves antennas out
    puts "hk antennas [check_antennas]"
    exit
}
# one corner a session: its Liberty, and the kit's OpenRCX rules for its RC (max at slow, min at fast)
read_liberty $::env(HK_LIB)
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(HK_RCX)
write_spef $::env(HK_SPEF)
read_spef $::env(HK_SPEF)
set ::clock_tree_built 1
read_sdc $::env(HK_SDC)

if {$::env(HK_ROLE) eq "power"} {
    # fb runs at the reference's rate once locked; OpenSTA's default activity: every input toggles in
    # 10 % of the cycles of its clock, registers propagate what reaches them
    create_clock -name fb -period 20 [get_ports fb]
    set_propagated_clock [get_clocks fb]
    report_power
} else {
    # cmp is asynchronous: bounded from its port, with no input delay
    check_setup -verbose
    report_checks -path_delay max -group_path_count 3 -format end
    report_checks -path_delay min -group_path_count 3 -format end
    report_checks -path_delay max -digits 3
    report_checks -path_delay min -digits 3
    report_worst_slack -max -digits 4
    report_worst_slack -min -digits 4
    report_check_types -max_slew -max_capacitance -violators
}
