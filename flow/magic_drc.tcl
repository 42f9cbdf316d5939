gds readonly true
gds read $::env(HK_GDS)
load hk_ctrl
select top cell
drc style drc(full)
drc euclidean on
drc check
drc catchup
foreach {why boxes} [drc listall why] {
    puts "drc: [llength $boxes] x $why"
}
puts "hk drc_count [drc list count total]"
quit -noprompt
