.subckt hk_scount vdd vss q ld s mc
* mc = (latched s) and ld: S = s prescaler cycles of 3 right after ld. s closes on the same q edge
* and through the same kind of gate as hk_pcount's p, so p and s come from one setting (R10); a flop
* here and latches there gave mixes (doc/notes/div-mixed-load.md)
* latch enable en = ld and not q = nor(ldb, q)
* It also reopens for a moment after the ld cycle's last edge, before ld falls: harmless, as mc is
* then ignored (q is low) and the next ld latches s again.
xnl1 ldb ld vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xpl1 ldb ld vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xne1 en q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15    $ q pulls en down: the closing edge, half hk_pcount's
xne2 en ldb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xpe1 pe1 q vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
xpe2 en ldb pe1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
xne3 enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xpe3 enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
* s latch: transparent while en, held by a clocked keeper otherwise
xnsa ls en s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15     $ tg s -> ls while en
xpsa ls enb s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xnsb sb ls vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xpsb sb ls vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xpsc ks sb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15   $ keeper, on while en is low
xpsd ls en ks vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xnsc ls enb kn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xnsd kn sb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* mc = ls and ld = nor(sb, ldb)
xnm1 mc sb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15   $ nor2; mc drives hk_presc's mc gates, ~3 fF
xnm2 mc ldb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xpm1 nm1 sb vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
xpm2 mc ldb nm1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
.ends hk_scount
