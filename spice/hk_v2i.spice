* hk_v2i: V-to-I of haakclk's proportional path (architecture sections 3, 5; doc/interfaces.md).
* An NMOS pair, vp on XMA and vcm on XMB, each with its own 12 uA tail and the degeneration R_deg
* between their sources; the drains pull current out of the VCO core's mixing nodes ca and cb (held
* there by the core's PMOS diodes near vdd - 0.75 V). At vp = vcm 12 uA from each; vp above vcm pulls
* more from ca and as much less from cb: dI(ca)/dvp = -dI(cb)/dvp = 1 / (R_deg + 2/gm).
* R_deg is nine of the 2.5 kOhm unit that hk_lpf's R uses twice (w=1.41 l=9.63 res_high_po), so the
* loop gain's R / R_deg = 2/9 holds over corners (R7); 2/gm adds about a third, which moves with
* temperature as the pair's gm/ID does.
* Figures, runs/pfd/v2i_dc.sp: DC sweep of vp over vcm +- 0.3 V, ca and cb each held by a PMOS diode
* carrying 50 uA in all (pfet w=10 l=0.15 m=4, about 1.06 V, as in benches/dac.sp):
*   tt: 12.05 uA each at vcm; dI(ca)/dvp 30.6 uA/V at vcm, 28.5 / 26.5 at vcm -0.3 / +0.3 V; the
*       difference I(ca) - I(cb) within 2.4 % (of its +-0.3 V swing) of a straight line, slope 2 x 29.1;
*       I(ca) + I(cb) from 23.2 to 24.5 uA;
*   ss (1.71 V, 125 C, res high): 12.17 uA, 25.0 uA/V at vcm, straight within 0.8 %;
*   ff (1.89 V, -40 C, res low):  11.99 uA, 37.3 uA/V at vcm (24.8 at vcm - 0.3 V), within 4.8 %;
*   R_lpf x G at vcm, in kOhm x uA/V: 29.8 (ss), 30.6 (tt), 31.2 (ff): the loop gain moves -3 / +2 %.
* The low end of vp is the limit: at vcm - 0.3 V the sources sit 0.11 V above vss at tt, so the pair
* is wide and short (low V_GS) and the tails long and wide (saturated at 0.1 V).
* 5 MOSFETs.
.subckt hk_v2i vdd vss ib vp vcm ca cb
* ib diode: 8 units w=8 l=2, 2.5 uA each = 0.31 uA/um: gmid.csv nfet L=1 Vgs=0.6: 0.36 uA/um, gm/ID 19.9
* (weak inversion, so the tails saturate at about 0.1 V; l=2 for their output resistance)
XMN0 ib ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 m=8
* tails: 5 units each = 12.5 uA at the diode's V_DS, 12.05 uA at the tails' 0.3 V (runs/pfd/v2i_dc.sp)
XMTA sa ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 m=5
XMTB sb ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 m=5
* pair: 16 x w=5 l=0.15 = 80 um, 0.15 uA/um at 12 uA: gmid.csv nfet L=0.15 Vgs=0.6: 0.54 uA/um,
* gm/ID 21.5; short for the lowest V_GS (0.49 V at 3 uA, tt): headroom at vp = vcm - 0.3 V
XMA ca vp  sa vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=16
XMB cb vcm sb vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=16
* R_deg: nine 2.5 kOhm units in series, 22.5 kOhm at tt; 1/(22.5 k + 2/gm) = 30.7 uA/V
XR1 sa r1 vss sky130_fd_pr__res_high_po w=1.41 l=9.63
XR2 r1 r2 vss sky130_fd_pr__res_high_po w=1.41 l=9.63
XR3 r2 r3 vss sky130_fd_pr__res_high_po w=1.41 l=9.63
XR4 r3 r4 vss sky130_fd_pr__res_high_po w=1.41 l=9.63
XR5 r4 r5 vss sky130_fd_pr__res_high_po w=1.41 l=9.63
XR6 r5 r6 vss sky130_fd_pr__res_high_po w=1.41 l=9.63
XR7 r6 r7 vss sky130_fd_pr__res_high_po w=1.41 l=9.63
XR8 r7 r8 vss sky130_fd_pr__res_high_po w=1.41 l=9.63
XR9 r8 sb vss sky130_fd_pr__res_high_po w=1.41 l=9.63
.ends hk_v2i
