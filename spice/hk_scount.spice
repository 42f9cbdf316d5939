* hk_scount: static CMOS swallow counter, S = s (0 or 1). 20 MOSFETs.
* ports: vdd vss q ld s mc
*
* ld (from hk_pcount) is high for one q cycle a period, the second after fb rises. s goes through a
* static latch that is open while ld is high and q low, and closes on q's rising edge inside the ld
* cycle: the same edge, through the same kind of gate (a q-driven pull-down, here at half size: one
* latch here, two there), on which hk_pcount's p latches close, so p and s always come from one
* setting (R10; a flip-flop on q's falling edge here and latches there gave mixes,
* doc/notes/div-mixed-load.md).
* mc = (latched s) and ld. hk_presc uses mc only on the ck edge that makes q fall (mc is gated by q
* there), i.e. at the end of the ld cycle, one ck cycle after the latch closed: S = s prescaler
* cycles of 3 right after ld, in the period that this ld belongs to. While the latch is open mc
* follows s, but q is low then and hk_presc does not look.
*
* Sizes: L = 0.15 um; min width (0.42 um nmos, 0.84 um pmos, the table inverter's 1:2,
* sizing/delay.csv inv Wn 1 Wp 2 um, 34.5 ps at 5 fF tt) where a node loads one or two gates;
* series stacks widened by their depth. Checked at ss 1.71 V 125 C with ck at 1.2 GHz (doc/notes/div-mixed-load.md).
.subckt hk_scount vdd vss q ld s mc
* ---- latch enable en = ld and not q = nor(ldb, q) ---------------------------------------------
* closes on q's rising edge through the q pull-down, as hk_pcount's (there at 2x). It also reopens for
* a moment after the ld cycle's last edge, before ld falls: harmless here, as mc is then ignored (q is
* low) and the next ld latches s again; hk_pcount's enable has no such glitch, as its p must hold.
xnl1 ldb ld vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15     $ ldb: min inverter, two NOR inputs
xpl1 ldb ld vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15     $   
xne1 en q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15       $ q pulls en down: the closing edge, half hk_pcount's
xne2 en ldb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15     $   
xpe1 pe1 q vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15      $ pmos stack of 2 at 3x min, as hk_pcount's stack of 3
xpe2 en ldb pe1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15     $   
xne3 enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15     $ enb: 2 min gates of the latch
xpe3 enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15     $   
* ---- s latch: transparent while en, held by a clocked keeper otherwise (as hk_pcount's) ---------
xnsa ls en s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15        $ TG s -> ls while en: min width
xpsa ls enb s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15       $   
xnsb sb ls vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15      $ sb = not ls: min inverter, drives the keeper and the NOR
xpsb sb ls vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15      $   
xpsc ks sb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15      $ keeper (clocked inverter) on while en low: min size
xpsd ls en ks vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15       $   
xnsc ls enb kn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15      $   
xnsd kn sb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15      $   
* ---- mc = ls and ld = nor(sb, ldb) ------------------------------------------------------------
xnm1 mc sb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15      $ NOR2: min nmos in parallel; mc drives hk_presc's mc gates (~3 fF)
xnm2 mc ldb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15     $   
xpm1 nm1 sb vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15     $ pmos stack of 2 at 3x min
xpm2 mc ldb nm1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15     $   
.ends hk_scount
