* hk_dca: duty-cycle adjuster of haakclk's output path, 84 MOSFET instances (1,552 unit devices with m).
* ports: vdd vss ckp ckn d0 d1 d2 d3 d4 d5 d6 d7 ck
*
* ckp, ckn: ring A's tap buffers, rail to rail, complementary, 500 to 800 MHz, duty not 50 %.
* d7..d0: the duty code, offset binary (d7, d6 coarse; d5..d0 fine): 128 leaves the duty about as it
* is, a higher code lengthens ck's high phase by the same step at every code. ck: in phase with ckp.
*
* 1. Input: an = not ckp takes the clock; ap = not ckn is its twin, a dummy that loads ckn as an loads
*    ckp (the rings see equal taps). Skew between ckp and ckn is a duty error that the code corrects.
* 2. Four slow-rise stages in series: each pulls its node up through res_high_po and down through a
*    strong nfet, so only its rising edge is slow (t ~ R C(node)); a nfet-heavy inverter after each
*    node squares the ramp up. Nodes nl1, nl2 rise slowly after ckp's rising edge and set ck's rising
*    edge; ns1, ns2 (after the restoring inverter) rise slowly after ckp's fall and set ck's fall.
* 3. Banks: MOS varactors (pfet W 0.42 L 0.15, gate on the node, source/drain on a control line,
*    body vdd): about 0.56 fF with the line high, 0.19 fF with it low. Bit i has 2^i units on the
*    rising-edge nodes, on while di = 0 (they count 255 - d), and 2^i on the falling-edge nodes, on
*    while di = 1 (they count d). So ck's high time is H = T/2 + k (C_fall - C_rise) + skew: it
*    grows linearly with d, both sides adding to each step, and at d = 128 the two sides carry
*    127 and 128 units, so the chain's own skew is small and tracks the corners.
*    Each side's units are split equally over its two nodes (bit 0's single unit on the first):
*    every node carries half the load, so each ramp is short enough for 800 MHz at ss (a single
*    node per side swallowed the pulse there, doc/notes/dca-800mhz-window.md); the weights stay
*    exact because a bit's units are spread in the same proportion over nodes of equal R.
* 4. Each bit drives its lines through two inverters of m = 2^i unit cells: a bit is exactly 2^i
*    copies of the unit (varactor + its share of the inverter that holds the line), so the weights
*    are exact on the schematic and the code is monotonic by construction. The logic sees CMOS gates.
*
* Sizes (runs/dcc design runs: capchar3.sp, ccorner.py, vm.py, dca_sweep2.py, dca_duty.py, gen_v8.py
* with res_high_po, 2026-12-22; doc/notes/dca-*.md):
*  - R: res_high_po 0.35 x 7 um, ~7.7 kOhm at tt with the stage pfet: ~2 ps per fF at tt; the step is
*    ~2.6 ps (ff) to ~4.2 ps (ss) an LSB, both sides together. The ss/ff ratio (~1.6) is mostly R's
*    corner spread (1.35). res_xhigh_po (same spread) gave a false DC solution (a node at 194 V) in one
*    variant, so the linear res_high_po is used (doc/notes/dca-xhigh-dc.md).
*  - the squaring inverters are nfet-heavy (Wn 3, Wp 0.42): switching point 0.42 to 0.44 vdd at every
*    corner (vm.py), where a 1/0.5 inverter moved from 0.46 (ff) to 0.53 (ss) vdd and raised the
*    ss/ff step ratio from 1.56 to 1.8 (doc/notes/dca-corner-ratio.md).
.subckt hk_dca vdd vss ckp ckn d0 d1 d2 d3 d4 d5 d6 d7 ck
* ---- input ------------------------------------------------------------------------------------------
* an drives stage l1's 8 um pfet and 2 um nfet (~15 fF): 2x the table inverter (delay.csv inv Wn 1 Wp 2,
* 20 fF: 70.7 ps at tt, so ~45 ps here)
xpb an ckp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xnb an ckp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
* twin on ckn: equal tap loads for the two rings, so its output carries an's load too (left open, the
* loop deck at ff -40 C needed a third more Newton iterations)
xpa ap ckn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xna ap ckn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
cap ap vss 15f
* stage l1: node nl1, slow rise
xpl1 rl1 an vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15      $ gmid.csv pfet L=0.15 Vgs=1.8: 145 uA/um, ~0.3 kOhm: small beside R
xrl1 rl1 nl1 vss sky130_fd_pr__res_high_po w=0.35 l=7               $ ~7.4 kOhm: sets the step (see above)
xnl1 nl1 an vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15      $ gmid.csv nfet L=0.15 Vgs=1.8: 440 uA/um: fast fall of ~100 fF
xphl1 hl1 nl1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15  $ squaring inverter, switching point ~0.43 vdd
xnhl1 hl1 nl1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15
* stage l2: node nl2, slow rise
xpl2 rl2 hl1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15
xrl2 rl2 nl2 vss sky130_fd_pr__res_high_po w=0.35 l=7
xnl2 nl2 hl1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
xphl2 hl2 nl2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xnhl2 hl2 nl2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15
* restoring inverter: the next pair ramps on the other edge; drives ~15 fF (2x table inverter)
xpr hr hl2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xnr hr hl2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
* stage s1: node ns1, slow rise
xps1 rs1 hr vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15
xrs1 rs1 ns1 vss sky130_fd_pr__res_high_po w=0.35 l=7
xns1 ns1 hr vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
xphs1 hs1 ns1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xnhs1 hs1 ns1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15
* stage s2: node ns2, slow rise
xps2 rs2 hs1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15
xrs2 rs2 ns2 vss sky130_fd_pr__res_high_po w=0.35 l=7
xns2 ns2 hs1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
xphs2 ck ns2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xnhs2 ck ns2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15
* (stage s2's squaring inverter drives ck: hk_outbuf's first stage, ~3 fF, plus wire)
* ---- code: bit i = 2^i unit cells --------------------------------------------------------------
* unit inverter, minimum devices: holds its line against one unit varactor's channel charge
* (~0.3 fC a swing), tau ~ 5 kOhm x 0.6 fF = 3 ps, far under the 0.2 to 0.6 ns ramps.
*   csi = not di: rising-edge nodes (on while di = 0);  cli = di: falling-edge nodes (on while di = 1)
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
