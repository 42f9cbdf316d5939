gds readonly true
gds read $::env(HK_GDS)
# load would make an empty hk_ctrl, clean, of a GDS that lacks it
if {[lsearch -exact [cellname list allcells] hk_ctrl] < 0} {
    puts "hk_ctrl is not in $::env(HK_GDS)"
    quit -noprompt
}
load hk_ctrl
select top cell
