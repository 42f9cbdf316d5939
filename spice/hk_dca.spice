.subckt hk_dca vdd vss ckp ckn d0 d1 d2 d3 d4 d5 d6 d7 ck
* four slow-rise stages: nl1, nl2 set ck's rising edge, ns1, ns2 its fall; each node rises through R
* and falls through a strong nfet, and the varactor banks on the nodes set the ramps (d = 128 leaves
* the duty about as it is, a higher code lengthens ck's high phase)
* input: an drives stage l1 (~15 fF), 2x the table inverter
xpb an ckp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xnb an ckp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
* twin on ckn with an's load: equal taps for the two rings. Left open, the loop deck at ff -40 C
* needed a third more Newton iterations.
xpa ap ckn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xna ap ckn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
cap ap vss 15f
* stage l1
xpl1 rl1 an vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15      $ ~0.3 kohm, small beside R
xrl1 rl1 nl1 vss sky130_fd_pr__res_high_po w=0.35 l=7               $ ~7.4 kohm: ~2 ps per fF, sets the step; xhigh_po gave a false DC root (doc/notes/dca-xhigh-dc.md)
xnl1 nl1 an vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15      $ fast fall of ~100 fF
xphl1 hl1 nl1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15  $ nfet-heavy squaring inverter, ~0.43 vdd at every corner (doc/notes/dca-corner-ratio.md)
xnhl1 hl1 nl1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15
* stage l2
xpl2 rl2 hl1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15
xrl2 rl2 nl2 vss sky130_fd_pr__res_high_po w=0.35 l=7
xnl2 nl2 hl1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
xphl2 hl2 nl2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xnhl2 hl2 nl2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15
* restoring inverter, ~15 fF: the next pair ramps on the other edge
xpr hr hl2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xnr hr hl2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
* stage s1
xps1 rs1 hr vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15
xrs1 rs1 ns1 vss sky130_fd_pr__res_high_po w=0.35 l=7
xns1 ns1 hr vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
xphs1 hs1 ns1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xnhs1 hs1 ns1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15
* stage s2, its squaring inverter drives ck
xps2 rs2 hs1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15
xrs2 rs2 ns2 vss sky130_fd_pr__res_high_po w=0.35 l=7
xns2 ns2 hs1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
xphs2 ck ns2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xnhs2 ck ns2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15
* code: bit i is 2^i unit cells (a varactor and its share of the minimum inverters that hold its
* line), so the weights are exact and the code monotonic. Rising-edge nodes count 255 - d (csi = not
* di), falling-edge nodes count d (cli = di); each side's units split equally over its two nodes, or
* one node swallowed the pulse at 800 MHz, ss (doc/notes/dca-800mhz-window.md).
* bit 0: weight 1, its unit on the first node of each side
xpi0 cs0 d0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xni0 cs0 d0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xpj0 cl0 cs0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xnj0 cl0 cs0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xvnl1_0 cs0 nl1 cs0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xvns1_0 cl0 ns1 cl0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* bit 1: weight 2, 1 units on each node of a side
xpi1 cs1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=2 mult=2
xni1 cs1 d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 mult=2
xpj1 cl1 cs1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=2 mult=2
xnj1 cl1 cs1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 mult=2
xvnl1_1 cs1 nl1 cs1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xvns1_1 cl1 ns1 cl1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xvnl2_1 cs1 nl2 cs1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xvns2_1 cl1 ns2 cl1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* bit 2: weight 4, 2 units on each node of a side
xpi2 cs2 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=4 mult=4
xni2 cs2 d2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 mult=4
xpj2 cl2 cs2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=4 mult=4
xnj2 cl2 cs2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 mult=4
xvnl1_2 cs2 nl1 cs2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=2 mult=2
xvns1_2 cl2 ns1 cl2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=2 mult=2
xvnl2_2 cs2 nl2 cs2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=2 mult=2
xvns2_2 cl2 ns2 cl2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=2 mult=2
* bit 3: weight 8, 4 units on each node of a side
xpi3 cs3 d3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=8 mult=8
xni3 cs3 d3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8 mult=8
xpj3 cl3 cs3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=8 mult=8
xnj3 cl3 cs3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8 mult=8
xvnl1_3 cs3 nl1 cs3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=4 mult=4
xvns1_3 cl3 ns1 cl3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=4 mult=4
xvnl2_3 cs3 nl2 cs3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=4 mult=4
xvns2_3 cl3 ns2 cl3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=4 mult=4
* bit 4: weight 16, 8 units on each node of a side
xpi4 cs4 d4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=16 mult=16
xni4 cs4 d4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=16 mult=16
xpj4 cl4 cs4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=16 mult=16
xnj4 cl4 cs4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=16 mult=16
xvnl1_4 cs4 nl1 cs4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=8 mult=8
xvns1_4 cl4 ns1 cl4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=8 mult=8
xvnl2_4 cs4 nl2 cs4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=8 mult=8
xvns2_4 cl4 ns2 cl4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=8 mult=8
* bit 5: weight 32, 16 units on each node of a side
xpi5 cs5 d5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=32 mult=32
xni5 cs5 d5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 mult=32
xpj5 cl5 cs5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=32 mult=32
xnj5 cl5 cs5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 mult=32
xvnl1_5 cs5 nl1 cs5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=16 mult=16
xvns1_5 cl5 ns1 cl5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=16 mult=16
xvnl2_5 cs5 nl2 cs5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=16 mult=16
xvns2_5 cl5 ns2 cl5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=16 mult=16
* bit 6: weight 64, 32 units on each node of a side
xpi6 cs6 d6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=64 mult=64
xni6 cs6 d6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=64 mult=64
xpj6 cl6 cs6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=64 mult=64
xnj6 cl6 cs6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=64 mult=64
xvnl1_6 cs6 nl1 cs6 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=32 mult=32
xvns1_6 cl6 ns1 cl6 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=32 mult=32
xvnl2_6 cs6 nl2 cs6 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=32 mult=32
xvns2_6 cl6 ns2 cl6 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=32 mult=32
* bit 7: weight 128, 64 units on each node of a side
xpi7 cs7 d7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=128 mult=128
xni7 cs7 d7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=128 mult=128
xpj7 cl7 cs7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=128 mult=128
xnj7 cl7 cs7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=128 mult=128
xvnl1_7 cs7 nl1 cs7 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=64 mult=64
xvns1_7 cl7 ns1 cl7 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=64 mult=64
xvnl2_7 cs7 nl2 cs7 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=64 mult=64
xvns2_7 cl7 ns2 cl7 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=64 mult=64
.ends hk_dca
