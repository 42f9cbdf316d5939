gds readonly true
gds read $::env(HK_GDS)
if {[lsearch -exact [cellname list allcells] hk_ctrl] < 0} {
    puts "hk_ctrl is not in $::env(HK_GDS)"
    quit -noprompt
}
load hk_ctrl
select top cell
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
