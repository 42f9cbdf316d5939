* hk_bias: the bias of haakclk (architecture section 5, doc/interfaces.md).
*
* Currents. A beta multiplier (xm1..xm4, res_high_po in xm2's source) is the core: it starts, and it
* sets a small PTAT current that biases xma. A Vgs/R loop copies xma's gate-source voltage V_X onto
* the res_high_po xrx: xma senses x against xpa's PTAT current, xmc and the diode xpdd turn its error
* into the PMOS gate g, and xpb drives x. Every output is 16 PMOS units of xpb's kind on g, so each ib
* is 16 x V_X / R_X, 20 uA at tt 27 C.
*   V_X falls with temperature (xma in weak inversion) while R_X rises (+0.05 %/K), so ib falls
*   -0.15 %/K at every corner (benches/bias.sp: 22.1, 20.0, 17.1 uA at -40, 27, 125 C, tt). That
*   is on purpose: at a fixed current the VCO core runs faster when hot (+0.04 to +0.12 %/K at band 8,
*   C = 0.5, f rising as I^0.3..0.7), and the falling bias holds its frequency within +-0.1 %/K from
*   -40 to 125 C (design review R5; doc/notes/bias-ctat.md). The slope is set by xma's current
*   density; xrx sets the level.
*   res_xhigh_po is not used in xrx: ngspice 45 gives the kit's xhigh_po no temperature coefficient
*   (doc/notes/bias-xhigh-tc.md).
*   All five outputs carry the same current: the loop's bandwidth is set by I_cp / (ca + cb) and
*   R / R_deg (R7), ratios of these outputs and of res_high_po, and the VCO's mixing currents (from
*   ib_dac and ib_v2i) and stage current (ib_vco) need the same slope for its frequency to stay flat.
*   Loop: one high-impedance node y, held by the 3.6 pF MiM xcy through xrzy, whose zero (near 4.5 MHz)
*   lifts the phase where g (83 unit gates on one diode) and x pull it down: loop gain 55 to 61 dB,
*   unity gain 6 to 14 MHz, phase margin 63 deg (ff -40 C) to 74 deg (ss 125 C) (benches/bias_loop.py,
*   row bias_loop_pm; doc/notes/bias-loop.md).
*   Power: the outputs take 5 x ib of the 0.3 mW; the rest is kept to about 13 % of it at ff -40 C
*   (1.89 V, ib 24.7 uA): xpdd and xpb one unit each (ib / 16), the core at 1.3 uA a branch, the
*   keeper's sink from ib (doc/notes/bias-power.md).
*
* vcm: vdd/2 within +-20 mV while it sources or sinks 100 uA, and within +-10 mV of its rest under the
*   charge pump's pulses (4 ib for up to 1.2 ns a 20 ns cycle, returned through hk_lpf's R and C2).
*   A keeper holds vcm at the divider's mid-point vm with no dead band: a five-transistor amplifier
*   drives the source xmp against a fixed sink xms, so vcm sinks up to xms's current and sources up to
*   100 uA; a lead-lag (xrz, xcz) on xmp's gate gives the loop a high DC gain and a moderate gain near
*   its 5 MHz crossover. xms is ib / 4 (5.2 uA at ss -40 C), just above the pump's average over a
*   1.2 ns pulse each cycle (4 ib x 0.06 = 0.24 ib), at every corner and temperature; the keeper's
*   tail follows n1, PTAT, for its speed when hot. A 40 pF MOS capacitor on vcm takes each
*   pulse's charge (80 fC: 2 mV). Past xms's current (DC loads only) a sink amplifier compares vcm
*   with vm + 16 mV and drives xmn; 16 mV keeps the two loops from fighting unless their offsets
*   differ by more than that (an estimate from the pairs' area; mismatch not simulated).
*   doc/notes/bias-vcm-pulses.md; the earlier dead-band buffer: doc/notes/bias-vcm.md.
* en low: xpd lifts pg (the core stops), xpy pulls y low and xpg lifts g (every ib is zero within
*   10 ns), xsw opens the divider, xcl lifts xmp's gate; vcm is not driven.
*   en high: xst, a weak PMOS pair from vdd into n1, starts the core; it stays on (0.7 uA into n1),
*   which reaches the outputs only through xma's bias, logarithmically. The follower xyf lifts y
*   towards xmc's turn-on while g is still high, so y need not slew there on xpa's 1.3 uA
*   (start-up 0.75 us at ss -40 C, doc/notes/bias-startup.md).
* 41 MOSFET instances (the vcm capacitor is one, m=48).

.subckt hk_bias vdd vss en ib_cp ib_v2i ib_dac ib_vco ib_dcc vcm

* ---- enable ----
* inverter for enb: minimum devices, drives four gates
xie1 enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xie2 enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* en low: the core's PMOS gate to vdd, the loop's node y to vss, the outputs' gate g to vdd
xpd pg en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xpy y enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xpg g en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15

* ---- beta multiplier, 1.3 uA a branch ----
* M1 diode, M2 4x: gmid.csv nfet L=1.0, moderate inversion (M1 carries 2.0 uA with the start-up
* current, tt 27 C)
xm1 n1 n1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=1
xm2 pg n1 s2 vss sky130_fd_pr__nfet_01v8 w=16 l=1
* Rs ~52 kohm: res_high_po (325 ohm/sq) w = 1, l = 160: 1.34 uA a branch at tt 27 C (2.9 uA at l = 80)
xrs s2 vss vss sky130_fd_pr__res_high_po w=1 l=160
* PMOS mirror: one unit w=1.375 each (xpa is a third), |Vgs| 1.1 V at 1.34 uA
xm3 pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=1.375 l=1
xm4 n1 pg vdd vdd sky130_fd_pr__pfet_01v8 w=1.375 l=1
* start-up: two of the longest pfet whose model card is valid at every corner (l=20 fails BSIM4's
* check at ss), in series: 0.7 uA into n1 with en high (one gave 1.4), so the core has no
* zero-current state
xst n1 enb st vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8
xst2 st enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8

* ---- Vgs/R loop: V_X = Vgs(xma) at xpa's current, across xrx ----
* xpa: a copy of xm3, 1.34 uA into y
xpa y pg vdd vdd sky130_fd_pr__pfet_01v8 w=1.375 l=1
* xma: sets the slope. w=3 l=0.5 at 1.34 uA (0.44 uA/um, weak inversion): ib -0.152 %/K at tt;
* at 2.9 uA, w=2 gave -0.122, w=3 -0.134, w=4 -0.140, w=6 -0.148 %/K; l=0.5 keeps x's pole high
xma y x vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5
* xmc: narrow, so the gain from y to g is low; 1.26 uA (ib / 16) at Vgs 0.73 V
xmc g y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1
* xpdd, xpb, xsr and the outputs are one PMOS unit w=0.7 l=1 (m sets the ratio: units of unequal
* width mirrored 20 % off, doc/notes/bias-mirror-bins.md); 1.8 uA/um at tt, strong inversion so x and
* g see little gain and the mirror little gm/gds error; xpdd and xpb one unit each, ib / 16, for power
xpdd g g vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=1
xpb x g vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=1
* R_X: res_high_po w = 0.35, l = 491: ~490 kohm at 0.615 V, 1.26 uA: 20.0 uA out at tt 27 C
xrx x vss vss sky130_fd_pr__res_high_po w=0.35 l=491
* the loop's dominant pole: MiM 30 x 60 um, 3.6 pF (2 fF/um2) on y, through xrzy (res_high_po
* 30 squares, ~9.8 kohm): the zero near 4.5 MHz; 1.8 pF with 5.9 kohm left 33 deg at ff -40 C
xcy yz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=60
xrzy y yz vss sky130_fd_pr__res_high_po w=1 l=30
* start-up of y: while g is still high the follower xyf lifts y to about g - Vt, near xmc's turn-on,
* and goes off once g falls (in operation its gate sits below y); xys opens it with en low
xys ys enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xyf ys g y vss sky130_fd_pr__nfet_01v8 w=0.42 l=1

* ---- outputs: 16 units each, 20 uA ----
xo1 ib_cp g vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=1 m=16
xo2 ib_v2i g vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=1 m=16
xo3 ib_dac g vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=1 m=16
xo4 ib_vco g vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=1 m=16
xo5 ib_dcc g vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=1 m=16

* ---- vcm: references vdd/2 (vm) and vdd/2 + 16 mV (rh) ----
* xhigh_po (2 kohm/sq) w = 0.35: two ~1.75 Mohm legs (l=240, 1 uA at 1.8 V, half the earlier 2 uA for
* the keeper's power) around two ~16 kohm pieces; only ratios count (doc/notes/bias-xhigh-tc.md)
xrd1 vdd rh vss sky130_fd_pr__res_xhigh_po w=0.35 l=240
xrdm rh vm vss sky130_fd_pr__res_xhigh_po w=0.35 l=4.6
xrdn vm rl vss sky130_fd_pr__res_xhigh_po w=0.35 l=4.6
xrd2 rl rb vss sky130_fd_pr__res_xhigh_po w=0.35 l=240
* divider switch: under 0.5 mV across at 1 uA, a quarter mV of vm
xsw rb en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15

* ---- vcm: keeper (vcm below vm pulls op down, xmp sources more) ----
* tail: 3 / 4 of xm1, 1.4 uA at tt 27 C, PTAT: from ib it fell to 0.55 uA at ss 125 C and vcm went
* 13.4 mV off under the pulses
xtk tk n1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=1
* pair: gmid.csv nfet L=0.5 Vgs=0.6, weak inversion at 0.7 uA a side: gm/ID ~22
xka mk vcm tk vss sky130_fd_pr__nfet_01v8 w=4 l=0.5
xkb op vm tk vss sky130_fd_pr__nfet_01v8 w=4 l=0.5
* PMOS mirror load, L=1 for DC gain (gmid.csv pfet L=1.0: gm/gds ~500 in weak inversion)
xla2 mk mk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1
xlb2 op mk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1
* lead-lag on op: ~1.6 Mohm (xhigh_po, value not critical) into 0.13 pF MiM; above ~0.8 MHz op sees
* xrz alone (gain ~25, op's pole above the crossover); l = 560 or 1000 rang
xrz op z vss sky130_fd_pr__res_xhigh_po w=0.35 l=280
xcz vdd z sky130_fd_pr__cap_mim_m3_1 w=8 l=8
* en low: xmp's gate to vdd (the amplifier's output floats once its tail is off)
xcl op en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* source: pfet L=0.15, w=8: 100 uA at ss -40 C, 1.71 V with op 0.4 V above vss (benches/bias.sp
* vcm_err_mv); small gate for the keeper's second pole
xmp vcm op vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15
* fixed sink: ib / 4 through one unit on g (xsr, ib / 16) and an nfet diode of 1 in 4: the keeper's
* sinking range, above the pump's average at every corner; a copy of n1 gave the same 5.3 uA at
* ss -40 C but 8.5 uA at ff -40 C, and a pfet of l = 2.8 on g fell to 2.7 uA at ss 125 C
xsr sr g vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=1
xsd sr sr vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
xms vcm sr vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=4

* ---- vcm: sink backstop (vcm above rh pulls on up, xmn sinks), for DC loads past xms ----
* tail: a narrow, long nfet on sr, 0.2 uA; it only has to follow DC loads
xtn tn sr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4
* pair: gmid.csv nfet L=0.5 Vgs=0.6, weak inversion
xna mn vcm tn vss sky130_fd_pr__nfet_01v8 w=4 l=0.5
xnb on rh tn vss sky130_fd_pr__nfet_01v8 w=4 l=0.5
* PMOS mirror load, L=1 for gain
xla mn mn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1
xlb on mn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1
* sink: nfet l=0.5 w=30, 100 uA with vcm within 20 mV of vdd/2 at every corner (benches/bias.sp
* vcm_err_mv). on cannot fall below tn, a Vgs under vcm, so xmn conducts when hot (20 uA at ff 125 C)
* and adds to xms's sinking range there; w=10 l=0.15 left vcm 10.5 mV off under the pulses at ss,
* res low, 125 C, and a pair of l=4 that turned xmn off left it 10.8 mV off at ss 125 C
xmn vcm on vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.5
* Miller capacitor, MiM 10 x 10 um (0.2 pF): the backstop's dominant pole
xccn vcm on sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* ---- vcm: charge reservoir ----
* NMOS capacitor, 48 x (10 x 10 um) = 4800 um2, ~40 pF in inversion at vcm = 0.86 to 0.95 V (8.3 fF/um2);
* a pulse of 80 fC moves vcm 2 mV (the 1.8 pF MiM it replaced took 40 mV)
xcv vss vcm vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 m=48
.ends hk_bias
