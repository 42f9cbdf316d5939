.subckt hk_bias vdd vss en ib_cp ib_v2i ib_dac ib_vco ib_dcc vcm

* enable: en low stops the core, zeroes every ib within 10 ns, opens the divider; vcm is not driven
xie1 enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xie2 enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xpd pg en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xpy y enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xpg g en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15

* beta multiplier, 1.3 uA a branch
* m1 diode, m2 4x: gmid.csv nfet L=1.0, moderate inversion
xm1 n1 n1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=1
xm2 pg n1 s2 vss sky130_fd_pr__nfet_01v8 w=16 l=1
* ~52 kohm at 325 ohm/sq: 1.34 uA a branch at tt 27 C (2.9 uA at l = 80)
xrs s2 vss vss sky130_fd_pr__res_high_po w=1 l=160
* pmos mirror, |Vgs| 1.1 V at 1.34 uA
xm3 pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=1.375 l=1
xm4 n1 pg vdd vdd sky130_fd_pr__pfet_01v8 w=1.375 l=1
* start-up: 0.7 uA into n1 while en is high, so the core has no zero-current state; l = 8 is the
* longest pfet whose card is valid at every corner (l = 20 fails BSIM4's check at ss)
xst n1 enb st vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8
xst2 st enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8

* Vgs/R loop: V_X = Vgs(xma) at xpa's current, across xrx; every ib is 16 V_X / R_X
* ib falls with temperature on purpose: the core runs faster when hot at a fixed current, and the
* falling bias holds its frequency within +-0.1 %/K (design review R5; doc/notes/bias-ctat.md)
xpa y pg vdd vdd sky130_fd_pr__pfet_01v8 w=1.375 l=1
* xma sets the slope: weak inversion at 0.44 uA/um, ib -0.15 %/K at tt; l = 0.5 keeps x's pole high
xma y x vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5
* narrow, so the gain from y to g is low
xmc g y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1
* one pmos unit w=0.7 l=1 for xpdd, xpb, xsr and the outputs: units of unequal width mirrored
* 20 % off (doc/notes/bias-mirror-bins.md); one unit each here, ib / 16, for power
xpdd g g vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=1
xpb x g vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=1
* R_X ~490 kohm: 20.0 uA out at tt 27 C. Not xhigh_po: ngspice 45 gives it no temperature
* coefficient (doc/notes/bias-xhigh-tc.md).
xrx x vss vss sky130_fd_pr__res_high_po w=0.35 l=491
* dominant pole, 3.6 pF on y, with a zero near 4.5 MHz through ~9.8 kohm (doc/notes/bias-loop.md)
xcy yz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=60
xrzy y yz vss sky130_fd_pr__res_high_po w=1 l=30
* start-up of y: the follower lifts y near xmc's turn-on while g is still high, and is off once g
* falls (doc/notes/bias-startup.md)
xys ys enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xyf ys g y vss sky130_fd_pr__nfet_01v8 w=0.42 l=1

* outputs, 16 units each, 20 uA; all five alike, so the loop's current ratios hold over temperature
xo1 ib_cp g vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=1 m=16
xo2 ib_v2i g vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=1 m=16
xo3 ib_dac g vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=1 m=16
xo4 ib_vco g vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=1 m=16
xo5 ib_dcc g vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=1 m=16

* vcm references: vdd/2 (vm) and vdd/2 + 16 mV (rh); only ratios count
xrd1 vdd rh vss sky130_fd_pr__res_xhigh_po w=0.35 l=240
xrdm rh vm vss sky130_fd_pr__res_xhigh_po w=0.35 l=4.6
xrdn vm rl vss sky130_fd_pr__res_xhigh_po w=0.35 l=4.6
xrd2 rl rb vss sky130_fd_pr__res_xhigh_po w=0.35 l=240
* under 0.5 mV across at 1 uA
xsw rb en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15

* vcm keeper: sources up to 100 uA through xmp against the fixed sink xms (doc/notes/bias-vcm-pulses.md)
* tail from n1, PTAT: from ib it fell to 0.55 uA at ss 125 C and vcm went 13.4 mV off under the pulses
xtk tk n1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=1
* pair: gmid.csv nfet L=0.5, weak inversion, gm/ID ~22
xka mk vcm tk vss sky130_fd_pr__nfet_01v8 w=4 l=0.5
xkb op vm tk vss sky130_fd_pr__nfet_01v8 w=4 l=0.5
* load, L=1 for DC gain
xla2 mk mk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1
xlb2 op mk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1
* lead-lag on op: above ~0.8 MHz op sees xrz alone; l = 560 or 1000 rang
xrz op z vss sky130_fd_pr__res_xhigh_po w=0.35 l=280
xcz vdd z sky130_fd_pr__cap_mim_m3_1 w=8 l=8
* en low: xmp off
xcl op en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* source: 100 uA at ss -40 C with op 0.4 V above vss; a small gate for the keeper's second pole
xmp vcm op vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15
* fixed sink, ib / 4: above the pump's average (0.24 ib) at every corner. A copy of n1 gave
* 8.5 uA at ff -40 C, and a pfet of l = 2.8 on g fell to 2.7 uA at ss 125 C.
xsr sr g vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=1
xsd sr sr vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
xms vcm sr vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=4

* vcm backstop: sinks DC loads past xms once vcm is above rh
* tail: it only has to follow DC loads
xtn tn sr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4
xna mn vcm tn vss sky130_fd_pr__nfet_01v8 w=4 l=0.5
xnb on rh tn vss sky130_fd_pr__nfet_01v8 w=4 l=0.5
xla mn mn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1
xlb on mn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1
* sink: 100 uA within 20 mV of vdd/2 at every corner. It conducts when hot (20 uA at ff 125 C), as on
* cannot fall below tn; w=10 l=0.15 left vcm 10.5 mV off under the pulses at ss 125 C.
xmn vcm on vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.5
* miller, 0.2 pF: the backstop's dominant pole
xccn vcm on sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* vcm reservoir: ~40 pF in inversion, a pump pulse of 80 fC moves vcm 2 mV
xcv vss vcm vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 m=48
.ends hk_bias
