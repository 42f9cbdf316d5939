* hk_vco_core: the mixing-ratio VCO of haakclk (architecture sections 2 and 5, doc/interfaces.md).
*
* Two identical three-stage pseudo-differential rings A and B. In each ring the first stage is the
* analog multiplexer: a near half fed by the ring's own last output and starved by a mirror of ca,
* and a far half fed by the other ring's last output and starved by a mirror of cb, with shared
* outputs, so C = I(ca)/(I(ca)+I(cb)); the other two stages are starved inverter pairs with
* cross-coupled keepers. Ring B's far input is crossed, so the six-stage path inverts an odd
* number of times. f = (pi/2 + atan(C/(1-C)))/(2 pi) / (3 td) (the reference paper, section VCO).
* Each mux output pair also carries a starved cross-coupled keeper (hk_vco_keep): without it the
* mux's p and n outputs were two independent ramps, and where the near and far halves fought
* (low bands, C >= 0.6) one ring's mux sat in a small swing and the rings held other orders
* (B lagging A by 5, 43, 138, 175 or 339 degrees, doc/notes/vco-second-mode.md).
*
* Bias lines: a (from ca), b (from cb) and i (from ib, low-passed, R8). Each line has an NMOS band
* mirror (a base of 5 units and segments of 1, 2, 4 switched by band0..band2) into a PMOS diode that
* band3 narrows (x3.2), so every stage current steps with the band: 5 .. 12 units, then 16 .. 38
* (x7.7 in all, steps of 20 % or less; doc/notes/vco-range.md, vco-bandstep.md). ca and cb are
* held by PMOS diodes (the DAC and V2I pull current out of them, 100 uA in all); they are not
* filtered. The gate lines of line i are bypassed (doc/notes/vco-settling.md).
* The R8 filter (tau ~ 5 us) would still be settling when the band search counts, so a switch
* across its resistor (port byp, high = closed) is held closed by hk_seq from bias enable until
* calibration ends (case 1 of the second review of the plan).
* 172 MOSFETs (two of them MOS capacitors, five dummy-tap loads), five MIM capacitors, three resistors.
*
* Device choices that follow the kit (sizing/gmid.csv): pfet_01v8 at L = 0.3 carries 0.085 uA/um
* at |Vgs| = 0.8 against 4.4 uA/um at L = 0.15, so the switching PMOS use L = 0.15; the switching
* NMOS use L = 0.15 too (L = 0.3 held band 15 at C = 0.8 to 1046 MHz at ss 125 C, -10 % current;
* L = 0.15: 1316 MHz, runs/vco2 q4), the starving heads and feet L = 0.3 (flicker: they set the
* stage current) and the DC mirrors of lines a, b and i long or stacked (their flicker, doc/notes/noise-vco-flicker.md).
* Wire loads: the extracted layout's own (doc/notes/vco-layout.md).

* One half of a multiplexer: two inverters (op = not ip, on = not in) sharing one starving head
* (gate pg) and one starving foot (gate ng). The mux is the ring's slow stage: its halves ramp a
* 25 fF output so that both inputs' edges overlap and the output phase follows C (with fast
* edges the output followed whichever input crossed first, doc/notes/vco-interpolation.md).
.subckt hk_vco_half vdd vss ip in op on pg ng
* head and foot: mirrors of the bias line's diodes (L = 0.3 both: pfet L=0.15 has gm/gds ~ 8 and
* mirrored 85 % high, doc/notes/vco-mirrors.md); sized for ~0.6 mA at band 15 (gmid.csv pfet
* L=0.3 Vgs=1.3: 16.9 uA/um at W = 40; nfet L=0.3 Vgs=1.0: 45.8 uA/um at W = 10)
xh vh pg vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.3
xf vl ng vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.3
* inverters: Wp = 2 Wn, pfet L=0.15 (gmid.csv Vgs=1.8: 145 uA/um) against nfet L=0.15 (440 uA/um):
* the pull-down is the stronger, the head mirror limits both; 1.5x the first core's widths so that
* the halves are not what stops band 15 (Wn 1 / Wp 2 gave 875 MHz at ss 125 C, 1.5x 1046 MHz,
* 2x 998 MHz: self-load, runs/vco2 g0, t2, t3)
xp1 op ip vh vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15
xn1 op ip vl vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15
xp2 on in vh vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15
xn2 on in vl vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15
.ends hk_vco_half

* The mux's output keeper: a cross-coupled pair on the mux outputs (op, on) inside its own starved
* rails from line i, so that op and on stay complementary and swing fully while the near and far
* halves fight. Its head carries 0.3x an inverter stage's (W 12 against 40): 0.1x (W 4) let ring
* B's mux hold a small swing at ss 125 C, band 0, C = 0.8 (B lagging A by 5 degrees at 635 MHz);
* 0.2x (W 8) still drifted at ff 125 C, band 0, C = 0.8 and 0.9 (6 % fast, or no fixed order);
* 0.3x returned every start at every corner (runs/vco2 q5, va, vf1; doc/notes/vco-second-mode.md).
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

* A ring inverter stage: a starved inverter pair with cross-coupled keepers.
.subckt hk_vco_inv vdd vss ip in op on pg ng
* head and foot as hk_vco_half
xh vh pg vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.3
xf vl ng vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.3
* inverters twice the mux's: they only square up the mux's slow ramp and must stay fast at band 15
* (Wn 1 / Wp 2 saturated at 930 MHz, Wn 2 / Wp 4 reached 1160 MHz at C = 0.5, runs/vco v6, v7;
* Wn 3 / Wp 6 at L = 0.15 with the mux's 1.5x: 1284 MHz at ss 125 C, C = 0.8, runs/vco2 va)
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

* A tap: a small first inverter on the ring node (little load), then a driver for >= 10 fF.
.subckt hk_vco_tap vdd vss a y
* first inverter: minimum width (delay.csv inv 5 fF: 35 ps for 1/2 um), loads the ring ~2 fF
xp1 m a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xn1 m a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* driver: delay.csv inv (Wn 1, Wp 2) 20 fF: 71 ps, rail to rail
xp2 y m vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xn2 y m vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends hk_vco_tap

.subckt hk_vco_core vdd vss ib ca cb band0 band1 band2 band3 ckp ckn ck byp

* ---- band plan: every stage current is (5 + band[2:0]) units, x3.2 when band3 is high ----
* Three binary segments above a base of 5 units in each line's NMOS band mirror (5..12 units),
* and band3 removes 69 % of the width of each line's PMOS diode, so the heads and feet that mirror
* it carry 3.2x: 5, 6, .. 12, then 16, 19.2, .. 38.4 units (x7.7; the frequency steps shrink at the
* top, where the stages are no longer starved). Why these numbers (doc/notes/vco-range.md):
* - a band's own span from code 0 to 1023 is smallest at band 0 and ff -40 C (1.21x: the mux's
*   curve is flat below C = 0.5), so the step from band 0 to 1 must stay near 1.2x: a base of 3
*   units (1.33x) left bands 0 and 1 apart (overlap -43 % at ff -40 C, signoff sim vco, b3_ff);
* - band3 then sets band 8 about 1.2x above band 7 in frequency (within band 7's span); the
*   switch in the removed part's source drops, so the real step is below the widths' 3.2x;
* - the unit is 0.6x the first core's, so band 0 stays low at ff 125 C (348 MHz at C = 0.2 with
*   +10 % current) and band 15 high at ss 125 C (1166 MHz at C = 0.8, -10 %) (runs/vco2 n1).

* ---- line i: ib_vco (20 uA into an NMOS diode), low-passed, band mirror -> pgi, ngi ----
* diode: gmid.csv nfet L=1.0 Vgs=0.8: 5.8 uA/um -> 20 uA at W = 4; W 16 / L 4 for flicker (as the
* segments, whose length it must share)
xdi ib ib vss vss sky130_fd_pr__nfet_01v8 w=16 l=4
* R8 filter: ~1.5 Mohm (res_xhigh_po, 2 kohm/sq, 203 um) with 3.4 pF of MIM (2 fF/um2, 41 x 41 um,
* over the core's devices): ~31 kHz; the filtered node feeds gates only, so band switching (after it)
* settles fast. MIM, not a MOS gate: linear, no active area, and the 400 um2 MOS capacitor of the
* first cut lost charge under the simulator's device bypass (doc/notes/loop-vco-bias-drift.md)
xri ib nif vss sky130_fd_pr__res_xhigh_po w=0.35 l=203
xci nif vss sky130_fd_pr__cap_mim_m3_1 w=41 l=41
* bypass: nfet at Vgs ~ 1 V (ib, nif ~ 0.75 V) is ~3 kohm, 3.4 pF settle in ~10 ns; minimum size,
* so that opening it puts ~0.1 fC (40 uV) on nif; no Vds across it once settled, so off it leaks nothing
xbyp ib byp nif vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* band segments, unit W/L = 0.6 (3 uA): base 5 units, then 1, 2, 4 behind switches; L = 4 (16x
* the area of L = 1): after the R8 filter their flicker reaches every stage unfiltered
xsi0 pgi nif vss vss sky130_fd_pr__nfet_01v8 w=12 l=4
xsi1 ui1 nif vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=4
xsi2 ui2 nif vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=4
xsi3 ui3 nif vss vss sky130_fd_pr__nfet_01v8 w=9.6 l=4
* switches: nfet L=0.15 at Vgs = 1.8 (gmid.csv 440 uA/um) drop < 20 mV at 20 uA
xwi1 pgi band0 ui1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xwi2 pgi band1 ui2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xwi3 pgi band2 ui3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
* pgi: PMOS diode, 1 um fixed + 2.2 um that band3 disconnects (PMOS switch in its source):
* heads (W = 40) carry 12.5x the line current, 40x with band3 (gmid.csv pfet L=0.3 Vgs=1.1:
* 4.9 uA/um -> 15 uA at band 0 near |Vgs| 1.1 V); the switch W = 8 (L = 0.15, gmid.csv 145 uA/um
* at Vgs 1.8) drops ~20 mV at band 7 (twice the first core's: the narrow one took band 8 below 7)
xdpi pgi pgi vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3
xdqi pgi pgi sqi vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.3
xwqi sqi band3 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15
* bypass of the gate lines (MOS capacitors, W 20 / 10, L = 10: ~2 pF on pgi, ~1 pF on ngi): the
* heads' and feet's drains kick these lines at every edge, and without them the kicked lines took
* ~20 ns to settle after a start (band 8, C = 0.8, ff 125 C: 1102 to 1121 MHz); with them within
* 0.3 % (runs/vco2 core3, core4)
xbyp1 vdd pgi vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=10
xbyn1 vss ngi vss vss sky130_fd_pr__nfet_01v8 w=10 l=10
* feet: a 1.71 um copy of the diode into an NMOS diode of 1/23 of a foot, so the feet carry what
* the heads carry with band3 low and high alike (12.5x, 40x)
xmpi ngi pgi vdd vdd sky130_fd_pr__pfet_01v8 w=1.71 l=0.3
* the diode is four W 1.72 / L 0.3 in series (16x the area at the feet's W/L): a single L = 1.2
* device sets its own threshold and mirrored 0.35x, the stack of L = 0.3 within 3 % (tt, 5 to 40 uA;
* -6 to +15 % over ss 125 C and ff, doc/notes/vco-mirror-stacks.md)
xdni ngi ngi dni1 vss sky130_fd_pr__nfet_01v8 w=1.72 l=0.3
xdni2 dni1 ngi dni2 vss sky130_fd_pr__nfet_01v8 w=1.72 l=0.3
xdni3 dni2 ngi dni3 vss sky130_fd_pr__nfet_01v8 w=1.72 l=0.3
xdni4 dni3 ngi vss vss sky130_fd_pr__nfet_01v8 w=1.72 l=0.3

* ---- lines a and b: ca, cb held by cascoded PMOS diodes; copies into NMOS diodes ----
* ca/cb diodes: gmid.csv pfet L=0.15 Vgs=0.7: 1.37 uA/um -> 50 uA at W = 80 (weak inversion), so
* ca stays above vdd - 0.8 V at -40 C, where hk_dac's PMOS switches need it (W = 20 left cb at
* 0.85 V and the DAC sank 20 uA of 75 at -40 C, doc/notes/vco-ca-level.md).
* L = 0.15 keeps ca at the interface's level but has gm/gds ~ 8, so diode and copy are cascoded
* (gate gc ~ vdd/3) to hold both drains at the same Vds (doc/notes/vco-mirrors.md)
xda m1a ca vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.15
xdca ca gc m1a vdd sky130_fd_pr__pfet_01v8 w=80 l=0.15
* copy 0.8 I(ca): lines a and b run at twice the first core's current, so that each mirror's own
* flicker, relative to its current, is 3 dB lower (the mux heads and feet keep their currents)
xma m2a ca vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.15
xmca na gc m2a vdd sky130_fd_pr__pfet_01v8 w=64 l=0.15
* na: 0.8 I(ca) (up to ~90 uA) at W/L = 8 (gmid.csv L=1.0 Vgs=0.9: 12 uA/um); L = 4 with its
* segments for flicker (16x the area of L = 1; pole at na ~ 20 MHz at C = 0.1, 70 MHz at 0.5,
* as at half the current and half the width)
xna na na vss vss sky130_fd_pr__nfet_01v8 w=32 l=4
xdb m1b cb vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.15
xdcb cb gc m1b vdd sky130_fd_pr__pfet_01v8 w=80 l=0.15
xmb m2b cb vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.15
xmcb nb gc m2b vdd sky130_fd_pr__pfet_01v8 w=64 l=0.15
xnb nb nb vss vss sky130_fd_pr__nfet_01v8 w=32 l=4
* cascode gate gc = vdd/3 from res_xhigh_po (2 kohm/sq): 200k + 100k, 6 uA
xrg1 vdd gc vss sky130_fd_pr__res_xhigh_po w=0.35 l=27
xrg2 gc vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=13.5
* band segments, unit W/L = 0.96 (0.096 I(ca) each), as line i: base 5 units, L = 4 as xna;
* switches twice the first core's
xsa0 pga na vss vss sky130_fd_pr__nfet_01v8 w=19.2 l=4
xsa1 ua1 na vss vss sky130_fd_pr__nfet_01v8 w=3.84 l=4
xsa2 ua2 na vss vss sky130_fd_pr__nfet_01v8 w=7.68 l=4
xsa3 ua3 na vss vss sky130_fd_pr__nfet_01v8 w=15.36 l=4
xwa1 pga band0 ua1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
xwa2 pga band1 ua2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
xwa3 pga band2 ua3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
* pga: 12 um fixed + 26.4 um off with band3 (x3.2, as line i): a mux head carries 1.05x, 3.3x
* with band3 (W 6 at half the current was the budget's third line at tt, -88.8 dBc/Hz)
xdpa pga pga vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.3
xdqa pga pga sqa vdd sky130_fd_pr__pfet_01v8 w=26.4 l=0.3
xwqa sqa band3 vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15
xmpa nga pga vdd vdd sky130_fd_pr__pfet_01v8 w=5.1 l=0.3
* nga's diode: four W 5.12 / L 0.3 in series, as xdni (it led the budget at W 1.28: -79 dBc/Hz)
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

* ---- ring A: mux (near a3, far b3), two inverter stages ----
xmna vdd vss a3p a3n a1p a1n pga nga hk_vco_half
xmfa vdd vss b3p b3n a1p a1n pgb ngb hk_vco_half
xia2 vdd vss a1p a1n a2p a2n pgi ngi hk_vco_inv
xia3 vdd vss a2p a2n a3p a3n pgi ngi hk_vco_inv
* ---- ring B: mux (near b3, far a3 crossed), two inverter stages ----
xmnb vdd vss b3p b3n b1p b1n pga nga hk_vco_half
xmfb vdd vss a3n a3p b1p b1n pgb ngb hk_vco_half
xib2 vdd vss b1p b1n b2p b2n pgi ngi hk_vco_inv
xib3 vdd vss b2p b2n b3p b3n pgi ngi hk_vco_inv
* ---- mux output keepers, on line i ----
xkma vdd vss a1p a1n pgi ngi hk_vco_keep
xkmb vdd vss b1p b1n pgi ngi hk_vco_keep
* ---- mux ramp capacitors: cap_mim_m3_1 3.2 x 3.2 um (2 fF/um2: 20 fF) on each mux output ----
xcra1p a1p vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcra1n a1n vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcrb1p b1p vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcrb1n b1n vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2

* ---- taps: ckp, ckn from ring A's last stage, ck from its second; ring B carries the same ----
xtap vdd vss a3p ckp hk_vco_tap
xtan vdd vss a3n ckn hk_vco_tap
xtak vdd vss a2p ck hk_vco_tap
xtad vdd vss a2n dka hk_vco_tap
xtbp vdd vss b3p dbp hk_vco_tap
xtbn vdd vss b3n dbn hk_vco_tap
xtbk vdd vss b2p dbk hk_vco_tap
xtbd vdd vss b2n dbd hk_vco_tap
* the five dummies' outputs carry a real tap's load (a DCA input): left open (their own drains only)
* they overshot the rails by 0.11 V, and at ff -40 C ngspice needed twice the Newton iterations a
* time point for the whole core (note "loop: Newton iterations at ff, -40 C"). Drawn, the load is a
* kit device: an nfet gate of W 2 / L 0.3 (0.6 um2, ~5 fF as the ideal 5 fF it replaces; signoff's
* LVS refuses ideal elements)
xldka vss dka vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3
xldbp vss dbp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3
xldbn vss dbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3
xldbk vss dbk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3
xldbd vss dbd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3
* the ring nodes' wire loads (5 fF each) of the undrawn core are dropped: the drawn core's
* extraction carries its own wiring (doc/notes/vco-layout.md)
.ends hk_vco_core
