.subckt hk_pcount vdd vss q p0 p1 ld fb
* P = 5 + p prescaler cycles a period, p = 2 p1 + p0; fb is high for floor(P/2) of them
* clock
xnk1 qn q vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15           $ qn: 16 minimum gates, ~10 fF
xpk1 qn q vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
* johnson ring F1 -> (mux) -> F2 -> F3 -> F4, on q's falling edge: static master-slave flops,
* minimum where a node loads one or two gates, pmos 2x the nmos as in delay.csv's inverter
* F1: q1 <- dfb (in the ring only when p1 = 1)
xn1a m1 q dfb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15        $ master tg, open while q is high
xp1a m1 qn dfb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xn1b mb1 m1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15      $ master inverter
xp1b mb1 m1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xp1c fp1 mb1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15     $ master keeper, on while q is low; the tg never fights it
xp1d m1 q fp1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xn1c m1 qn fn1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xn1d fn1 mb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xn1e sl1 qn mb1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15      $ slave tg, open while q is low
xp1e sl1 q mb1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xn1f q1 sl1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15      $ slave output
xp1f q1 sl1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xp1g gp1 q1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15      $ slave keeper, on while q is high
xp1h sl1 qn gp1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xn1g sl1 q gn1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xn1h gn1 q1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* F2: fb <- p1 ? q1 : dfb; fb is this flop's output, so its rising edge comes a fixed
*     qn-to-output delay after q's falling edge, whatever p and s are
xn2a m2 q dm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xp2a m2 qn dm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xn2b mb2 m2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xp2b mb2 m2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xp2c fp2 mb2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xp2d m2 q fp2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xn2c m2 qn fn2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xn2d fn2 mb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xn2e sl2 qn mb2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xp2e sl2 q mb2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xn2f fb sl2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15         $ fb: the interface's 10 fF, F3 and the logic; delay.csv's inverter
xp2f fb sl2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xp2g gp2 fb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xp2h sl2 qn gp2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xn2g sl2 q gn2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xn2h gn2 fb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* F3: q3 <- fb
xn3a m3 q fb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xp3a m3 qn fb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xn3b mb3 m3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xp3b mb3 m3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xp3c fp3 mb3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xp3d m3 q fp3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xn3c m3 qn fn3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xn3d fn3 mb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xn3e sl3 qn mb3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xp3e sl3 q mb3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xn3f q3 sl3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xp3f q3 sl3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xp3g gp3 q3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xp3h sl3 qn gp3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xn3g sl3 q gn3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xn3h gn3 q3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* F4: q4 <- q3
xn4a m4 q q3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xp4a m4 qn q3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xn4b mb4 m4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xp4b mb4 m4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xp4c fp4 mb4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xp4d m4 q fp4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xn4c m4 qn fn4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xn4d fn4 mb4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xn4e sl4 qn mb4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xp4e sl4 q mb4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xn4f q4 sl4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xp4f q4 sl4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xp4g gp4 q4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xp4h sl4 qn gp4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xn4g sl4 q gn4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xn4h gn4 q4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* ring length: F1 bypassed (3 flops, P = 5, 6) when p1 = 0
* minimum: they feed F2's master TG, which settles in a q half period
xnm1 dm p1i q1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15       $ q1 -> dm while p1 = 1
xpm1 dm p1b q1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xnm2 dm p1b dfb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15      $ dfb -> dm while p1 = 0
xpm2 dm p1i dfb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* feedback: dfb = not(q4 + q3*(p0b + q2b)), q2b = sl2
* p0 = 1 gives the even length (2 x ring), p0 = 0 the odd one; the q2b term removes the even ring's
* lock-up cycles (doc/notes/div-johnson-lockup.md); stacks widened by their depth
xnf1 dfb q4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xnf2 dfb q3 nf1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xnf3 nf1 p0b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xnf4 nf1 sl2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xpf1 pf1 q4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
xpf2 dfb q3 pf1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
xpf3 pf2 p0b pf1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
xpf4 dfb sl2 pf2 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
* ld = q3 and not q4 = nor(q3b, q4), q3b = sl3: high for the second q cycle after fb rises
* (the only state with q3 = 1, q4 = 0 in every length)
xnl1 ld sl3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15      $ nor2
xnl2 ld q4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xpl1 pl1 sl3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15     $ ld drives ~4 gates, here and in hk_scount
xpl2 ld q4 pl1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
* latch enable en = nor(mb3, m4, q): open in the q-low part of the ld cycle, closed on q's rising edge.
* The masters change only while q is high, so en has no glitch; an enable from ld itself reopened the
* latches after the ld cycle's last edge (doc/notes/div-mixed-load.md).
xne1 en q vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15        $ q pulls en down: the closing edge, 2x hk_scount's for two latches
xne2 en mb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15      $ mb3, m4 change only while q is high
xne3 en m4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xpe1 pe1 q vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15       $ the opening edge, not timed
xpe2 pe2 mb3 pe1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
xpe3 en m4 pe2 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
xne4 enb en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15      $ enb: 4 gates, 2x hk_scount's
xpe4 enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
* p latches: transparent while en, held by a clocked keeper otherwise. p and s close on the same
* q edge, so each fb period runs with one setting, never a mix (R10; doc/notes/div-mixed-load.md)
xnp1a lp1 en p1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15      $ tg p1 -> lp1 while en
xpp1a lp1 enb p1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xnp1b p1b lp1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xpp1b p1b lp1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xpp1c kp1 p1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15    $ keeper, on while en is low
xpp1d lp1 en kp1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xnp1c lp1 enb kn1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xnp1d kn1 p1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xnp0a lp0 en p0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15      $ tg p0 -> lp0 while en
xpp0a lp0 enb p0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xnp0b p0b lp0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xpp0b p0b lp0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xpp0c kp0 p0b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15    $ keeper, on while en is low
xpp0d lp0 en kp0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xnp0c lp0 enb kn0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xnp0d kn0 p0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xnp1e p1i p1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15    $ p1 for the mux, so that lp1 loads only its inverter as lp0 and hk_scount's ls do
xpp1e p1i p1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends hk_pcount
