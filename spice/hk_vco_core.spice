.subckt hk_vco_half vdd vss ip in op on pg ng
* the ring's slow stage: the halves ramp a 25 fF output so that both inputs' edges overlap and the
* output phase follows C; with fast edges it followed whichever input crossed first
* (doc/notes/vco-interpolation.md)
* head and foot, L = 0.3: pfet L=0.15 has gm/gds ~ 8 and mirrored 85 % high (doc/notes/vco-mirrors.md);
* ~0.6 mA at band 15 (gmid.csv pfet L=0.3: 16.9 uA/um, nfet L=0.3: 45.8 uA/um)
xh vh pg vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.3
xf vl ng vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.3
* inverters: 1.5x the first core's, so that the halves are not what stops band 15 (1x gave 875 MHz at
* ss 125 C, 1.5x 1046 MHz, 2x 998 MHz from its self-load)
xp1 op ip vh vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15
xn1 op ip vl vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15
xp2 on in vh vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15
xn2 on in vl vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15
.ends hk_vco_half

* the mux's output keeper: op and on stay complementary and swing fully while the near and far halves
* fight; 0.1x and 0.2x a stage's head let the rings hold other orders (doc/notes/vco-second-mode.md)
.subckt hk_vco_keep vdd vss op on pg ng
* head and foot: mirrors of line i, 0.3x a stage's (40 / 10), the same 4:1 ratio
xh vh pg vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.3
xf vl ng vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.3
* cross-coupled pair: small, so that the latch follows the mux and does not select by itself
xkp1 op on vh vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xkn1 op on vl vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.3
xkp2 on op vh vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xkn2 on op vl vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.3
.ends hk_vco_keep

* ring stage: a starved inverter pair with cross-coupled keepers
.subckt hk_vco_inv vdd vss ip in op on pg ng
* head and foot as hk_vco_half
xh vh pg vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.3
xf vl ng vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.3
* inverters twice the mux's: they only square up its ramp and must stay fast at band 15
xp1 op ip vh vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15
xn1 op ip vl vss sky130_fd_pr__nfet_01v8 w=3 l=0.15
xp2 on in vh vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15
xn2 on in vl vss sky130_fd_pr__nfet_01v8 w=3 l=0.15
* keepers: half the inverters, inside the starved rails so they scale with the band current
* (unstarved keepers latched the ring at low current, doc/notes/vco-keepers.md)
xkp1 op on vh vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xkn1 op on vl vss sky130_fd_pr__nfet_01v8 w=1 l=0.3
xkp2 on op vh vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xkn2 on op vl vss sky130_fd_pr__nfet_01v8 w=1 l=0.3
.ends hk_vco_inv

* tap: a small first inverter on the ring node, then a driver for 10 fF or more
.subckt hk_vco_tap vdd vss a y
* first inverter: minimum width (delay.csv inv 5 fF: 35 ps for 1/2 um), loads the ring ~2 fF
xp1 m a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xn1 m a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* driver: delay.csv inv (Wn 1, Wp 2) 20 fF: 71 ps, rail to rail
xp2 y m vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xn2 y m vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends hk_vco_tap

.subckt hk_vco_core vdd vss ib ca cb band0 band1 band2 band3 ckp ckn ck byp
* two identical three-stage rings A and B; each mux's near half takes its own ring's last stage on a
* mirror of ca, its far half the other ring's on a mirror of cb, so C = I(ca)/(I(ca)+I(cb)) and
* f = (pi/2 + atan(C/(1-C)))/(2 pi) / (3 td) (the reference paper, section VCO)

* band plan: every stage current is (5 + band[2:0]) units, x3.2 when band3 is high: 5 .. 12, then
* 16 .. 38.4 units. A base of 3 units left bands 0 and 1 apart at ff -40 C, where a band's own span is
* smallest (doc/notes/vco-range.md, doc/notes/vco-bandstep.md). The unit is 0.6x the first core's, so
* band 0 stays low at ff 125 C and band 15 high at ss 125 C.

* line i: ib_vco low-passed (R8), band mirror -> pgi, ngi
* diode: W 16 / L 4 for flicker, the segments' length
xdi ib ib vss vss sky130_fd_pr__nfet_01v8 w=16 l=4
* R8 filter, ~31 kHz: ~1.5 Mohm into 3.4 pF of MiM over the core's devices. Not a MOS gate: the
* first cut's lost charge under the simulator's device bypass (doc/notes/loop-vco-bias-drift.md).
* It would still settle while the band search counts, so byp holds it shorted until calibration ends.
xri ib nif vss sky130_fd_pr__res_xhigh_po w=0.35 l=203
xci nif vss sky130_fd_pr__cap_mim_m3_1 w=41 l=41
* bypass: ~3 kohm; minimum, so that opening it puts ~0.1 fC (40 uV) on nif
xbyp ib byp nif vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* band segments, unit W/L = 0.6: L = 4, as after the R8 filter their flicker reaches every stage
xsi0 pgi nif vss vss sky130_fd_pr__nfet_01v8 w=12 l=4
xsi1 ui1 nif vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=4
xsi2 ui2 nif vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=4
xsi3 ui3 nif vss vss sky130_fd_pr__nfet_01v8 w=9.6 l=4
* switches: under 20 mV at 20 uA
xwi1 pgi band0 ui1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xwi2 pgi band1 ui2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xwi3 pgi band2 ui3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
* pgi: pmos diode, 1 um fixed + 2.2 um that band3 cuts off; the switch drops ~20 mV at band 7 (the
* first core's narrow one took band 8 below 7)
xdpi pgi pgi vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3
xdqi pgi pgi sqi vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.3
xwqi sqi band3 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15
* gate line bypass, ~2 pF and ~1 pF: without it the lines, kicked at every edge, took ~20 ns to settle
* after a start (doc/notes/vco-settling.md)
xbyp1 vdd pgi vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=10
xbyn1 vss ngi vss vss sky130_fd_pr__nfet_01v8 w=10 l=10
* feet: a copy of the diode into 1/23 of a foot, so the feet carry what the heads carry
xmpi ngi pgi vdd vdd sky130_fd_pr__pfet_01v8 w=1.71 l=0.3
* four L 0.3 in series: a single L = 1.2 device sets its own threshold and mirrored 0.35x
* (doc/notes/vco-mirror-stacks.md)
xdni ngi ngi dni1 vss sky130_fd_pr__nfet_01v8 w=1.72 l=0.3
xdni2 dni1 ngi dni2 vss sky130_fd_pr__nfet_01v8 w=1.72 l=0.3
xdni3 dni2 ngi dni3 vss sky130_fd_pr__nfet_01v8 w=1.72 l=0.3
xdni4 dni3 ngi vss vss sky130_fd_pr__nfet_01v8 w=1.72 l=0.3

* lines a and b: ca, cb held by cascoded pmos diodes (ca above vdd - 0.8 V at -40 C,
* doc/notes/vco-ca-level.md); L = 0.15 has gm/gds ~ 8, so diode and copy are cascoded
* (doc/notes/vco-mirrors.md)
xda m1a ca vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.15
xdca ca gc m1a vdd sky130_fd_pr__pfet_01v8 w=80 l=0.15
* copy 0.8 I(ca): twice the first core's current, its own flicker 3 dB lower
xma m2a ca vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.15
xmca na gc m2a vdd sky130_fd_pr__pfet_01v8 w=64 l=0.15
* na: L = 4 with its segments for flicker
xna na na vss vss sky130_fd_pr__nfet_01v8 w=32 l=4
xdb m1b cb vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.15
xdcb cb gc m1b vdd sky130_fd_pr__pfet_01v8 w=80 l=0.15
xmb m2b cb vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.15
xmcb nb gc m2b vdd sky130_fd_pr__pfet_01v8 w=64 l=0.15
xnb nb nb vss vss sky130_fd_pr__nfet_01v8 w=32 l=4
* cascode gate gc = vdd/3
xrg1 vdd gc vss sky130_fd_pr__res_xhigh_po w=0.35 l=27
xrg2 gc vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=13.5
* band segments as line i
xsa0 pga na vss vss sky130_fd_pr__nfet_01v8 w=19.2 l=4
xsa1 ua1 na vss vss sky130_fd_pr__nfet_01v8 w=3.84 l=4
xsa2 ua2 na vss vss sky130_fd_pr__nfet_01v8 w=7.68 l=4
xsa3 ua3 na vss vss sky130_fd_pr__nfet_01v8 w=15.36 l=4
xwa1 pga band0 ua1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
xwa2 pga band1 ua2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
xwa3 pga band2 ua3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
* pga: 12 um fixed + 26.4 um off with band3 (x3.2, as line i)
xdpa pga pga vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.3
xdqa pga pga sqa vdd sky130_fd_pr__pfet_01v8 w=26.4 l=0.3
xwqa sqa band3 vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15
xmpa nga pga vdd vdd sky130_fd_pr__pfet_01v8 w=5.1 l=0.3
* nga's diode: four in series, as xdni (at W 1.28 it led the noise budget)
xdna nga nga dna1 vss sky130_fd_pr__nfet_01v8 w=5.12 l=0.3
xdna2 dna1 nga dna2 vss sky130_fd_pr__nfet_01v8 w=5.12 l=0.3
xdna3 dna2 nga dna3 vss sky130_fd_pr__nfet_01v8 w=5.12 l=0.3
xdna4 dna3 nga vss vss sky130_fd_pr__nfet_01v8 w=5.12 l=0.3
xsb0 pgb nb vss vss sky130_fd_pr__nfet_01v8 w=19.2 l=4
xsb1 ub1 nb vss vss sky130_fd_pr__nfet_01v8 w=3.84 l=4
xsb2 ub2 nb vss vss sky130_fd_pr__nfet_01v8 w=7.68 l=4
xsb3 ub3 nb vss vss sky130_fd_pr__nfet_01v8 w=15.36 l=4
xwb1 pgb band0 ub1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
xwb2 pgb band1 ub2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
xwb3 pgb band2 ub3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
xdpb pgb pgb vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.3
xdqb pgb pgb sqb vdd sky130_fd_pr__pfet_01v8 w=26.4 l=0.3
xwqb sqb band3 vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15
xmpb ngb pgb vdd vdd sky130_fd_pr__pfet_01v8 w=5.1 l=0.3
xdnb ngb ngb dnb1 vss sky130_fd_pr__nfet_01v8 w=5.12 l=0.3
xdnb2 dnb1 ngb dnb2 vss sky130_fd_pr__nfet_01v8 w=5.12 l=0.3
xdnb3 dnb2 ngb dnb3 vss sky130_fd_pr__nfet_01v8 w=5.12 l=0.3
xdnb4 dnb3 ngb vss vss sky130_fd_pr__nfet_01v8 w=5.12 l=0.3

* ring a
xmna vdd vss a3p a3n a1p a1n pga nga hk_vco_half
xmfa vdd vss b3p b3n a1p a1n pgb ngb hk_vco_half
xia2 vdd vss a1p a1n a2p a2n pgi ngi hk_vco_inv
xia3 vdd vss a2p a2n a3p a3n pgi ngi hk_vco_inv
* ring b: its far input crossed, so the six-stage path inverts an odd number of times
xmnb vdd vss b3p b3n b1p b1n pga nga hk_vco_half
xmfb vdd vss a3n a3p b1p b1n pgb ngb hk_vco_half
xib2 vdd vss b1p b1n b2p b2n pgi ngi hk_vco_inv
xib3 vdd vss b2p b2n b3p b3n pgi ngi hk_vco_inv
* mux output keepers, on line i
xkma vdd vss a1p a1n pgi ngi hk_vco_keep
xkmb vdd vss b1p b1n pgi ngi hk_vco_keep
* mux ramp capacitors, 20 fF
xcra1p a1p vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcra1n a1n vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcrb1p b1p vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcrb1n b1n vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2

* taps: ckp, ckn from ring A's last stage, ck from its second; the dummies load the others alike
xtap vdd vss a3p ckp hk_vco_tap
xtan vdd vss a3n ckn hk_vco_tap
xtak vdd vss a2p ck hk_vco_tap
xtad vdd vss a2n dka hk_vco_tap
xtbp vdd vss b3p dbp hk_vco_tap
xtbn vdd vss b3n dbn hk_vco_tap
xtbk vdd vss b2p dbk hk_vco_tap
xtbd vdd vss b2n dbd hk_vco_tap
* dummy loads, a DCA input each (an nfet gate, as LVS refuses ideal elements): open, the taps
* overshot the rails by 0.11 V and ngspice needed twice the Newton iterations at ff -40 C
xldka vss dka vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3
xldbp vss dbp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3
xldbn vss dbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3
xldbk vss dbk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3
xldbd vss dbd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3
* the ring nodes' wire loads are the extraction's (doc/notes/vco-layout.md)
.ends hk_vco_core
