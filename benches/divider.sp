divider bench (R10): hk_presc + hk_scount + hk_pcount at 800 MHz with p and s changed every 20.37 ns, hk_presc alone at 1.2 GHz
.param tck=1.25n tck2={1/1.2g}

vdd vdd 0 {vdd}
* run 1: 800 MHz, 30 ps edges, first rising edge at 0.5 ns
vck ck 0 pulse(0 {vdd} 0.5n 30p 30p {tck/2-30p} {tck})
xpre vdd 0 ck mc q hk_presc
xsc  vdd 0 q ld s mc hk_scount
xpc  vdd 0 q p0 p1 ld fb hk_pcount
* fb drives hk_pfd and hk_bbpd: the interface's 10 fF
cfb fb 0 10f
* N steps through an Euler circuit over 10..16, so every ordered pair of different N follows once:
* 16 10 11 10 12 10 13 10 14 10 15 10 16 11 12 11 13 11 14 11 15 11 16 12 13 12 14 12 15 12 16 13 14
* 13 15 13 16 14 15 14 16 15 16. Each change starts 0.70 ns after a ck rising edge, about 0.5 ns from
* every capture, and 20.37 ns apart, so each setting is latched by at least one ld.
vp0 p0 0 pwl(
+ 0.00n {vdd}  52.45n {vdd}  52.50n 0  113.70n 0  113.75n {vdd}  133.70n {vdd}  133.75n 0  
+ 153.70n 0  153.75n {vdd}  173.70n {vdd}  173.75n 0  276.20n 0  276.25n {vdd}  296.20n {vdd}  
+ 296.25n 0  316.20n 0  316.25n {vdd}  337.45n {vdd}  337.50n 0  357.45n 0  357.50n {vdd}  
+ 377.45n {vdd}  377.50n 0  479.95n 0  480.00n {vdd}  561.20n {vdd}  561.25n 0  581.20n 0  
+ 581.25n {vdd}  602.45n {vdd}  602.50n 0  622.45n 0  622.50n {vdd}  683.70n {vdd}  683.75n 0  
+ 703.70n 0  703.75n {vdd}  723.70n {vdd}  723.75n 0  744.95n 0  745.00n {vdd}  784.95n {vdd}  
+ 785.00n 0  846.20n 0  846.25n {vdd}  866.20n {vdd}  866.25n 0  887.45n 0  887.50n {vdd}  )
vp1 p1 0 pwl(
+ 0.00n {vdd}  52.45n {vdd}  52.50n 0  194.95n 0  195.00n {vdd}  214.95n {vdd}  215.00n 0  
+ 234.95n 0  235.00n {vdd}  256.20n {vdd}  256.25n 0  276.20n 0  276.25n {vdd}  296.20n {vdd}  
+ 296.25n 0  398.70n 0  398.75n {vdd}  418.70n {vdd}  418.75n 0  438.70n 0  438.75n {vdd}  
+ 459.95n {vdd}  460.00n 0  479.95n 0  480.00n {vdd}  499.95n {vdd}  500.00n 0  561.20n 0  
+ 561.25n {vdd}  581.20n {vdd}  581.25n 0  602.45n 0  602.50n {vdd}  622.45n {vdd}  622.50n 0  
+ 642.45n 0  642.50n {vdd}  663.70n {vdd}  663.75n 0  683.70n 0  683.75n {vdd}  703.70n {vdd}  
+ 703.75n 0  723.70n 0  723.75n {vdd}  744.95n {vdd}  745.00n 0  764.95n 0  765.00n {vdd}  )
vs s 0 pwl(
+ 0.00n 0  72.45n 0  72.50n {vdd}  92.45n {vdd}  92.50n 0  153.70n 0  153.75n {vdd}  
+ 173.70n {vdd}  173.75n 0  234.95n 0  235.00n {vdd}  256.20n {vdd}  256.25n 0  296.20n 0  
+ 296.25n {vdd}  316.20n {vdd}  316.25n 0  337.45n 0  337.50n {vdd}  398.70n {vdd}  398.75n 0  
+ 418.70n 0  418.75n {vdd}  479.95n {vdd}  480.00n 0  519.95n 0  520.00n {vdd}  541.20n {vdd}  
+ 541.25n 0  602.45n 0  602.50n {vdd}  622.45n {vdd}  622.50n 0  663.70n 0  663.75n {vdd}  
+ 683.70n {vdd}  683.75n 0  703.70n 0  703.75n {vdd}  764.95n {vdd}  765.00n 0  806.20n 0  
+ 806.25n {vdd}  826.20n {vdd}  826.25n 0  866.20n 0  866.25n {vdd}  887.45n {vdd}  887.50n 0  )

* run 2: 1.2 GHz; mc2 high 14 of every 28 cycles, its edges in mid ck2-high (source edges within
* picoseconds of each other stopped a run: doc/notes/div-bench-breakpoints.md); q2 carries about the
* counters' clock load on q (15 fF)
vck2 ck2 0 pulse(0 {vdd} 0.5n 25p 25p {tck2/2-25p} {tck2})
vmc2 mc2 0 pulse(0 {vdd} {9.85*tck2} 50p 50p {14*tck2-50p} {28*tck2})
xpre2 vdd 0 ck2 mc2 q2 hk_presc
cq2 q2 0 15f

.options method=trap klu
.csparam tck_cs={tck}
.csparam tck2_cs={tck2}
.csparam pw2_cs={tck2/2-25p}
.csparam vdd_cs={vdd}
.save v(fb) v(ld) v(q) v(p0) v(p1) v(s) v(q2) v(mc2)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* run 1: the divider at 800 MHz, ck2 held low
alter @vck2[pulse] = [ 0 0 0 1n 1n 1u 2u ]
tran 5p 930n 0 20p
* benches/divider_post.py reads these
wrdata div_edges.txt v(fb) v(ld) v(q) v(p0) v(p1) v(s)
* run 2: the second hk_presc at 1.2 GHz, ck held low
alter @vck[pulse] = [ 0 0 0 1n 1n 1u 2u ]
alter @vck2[pulse] = [ 0 $&vdd_cs 0.5n 25p 25p $&pw2_cs $&tck2_cs ]
tran 5p 110n 0 20p
wrdata presc_edges.txt v(q2) v(mc2)
echo "tck $&tck_cs tck2 $&tck2_cs vdd $&vdd_cs t0 0.5e-9 tstop 930e-9 tstop2 110e-9" > div_param.txt
.endc
.end
