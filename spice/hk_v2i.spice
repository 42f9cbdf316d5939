.subckt hk_v2i vdd vss ib vp vcm ca cb byp
* vp above vcm pulls more from ca and as much less from cb: dI(ca)/dvp = 1 / (R_deg + 2/gm)
* ib diode: weak inversion (gmid.csv nfet L=1: gm/ID 19.9), so the tails saturate at about 0.1 V;
* l=2 for their output resistance
XMN0 ib ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 m=8
* reference filter (R24), 6.6 kHz: 2.95 Mohm into 7.2 pF; the tails' gates are only ~0.9 pF. MIM, not
* a MOS gate, so that the node keeps its charge under the simulator's device bypass as hk_vco_core's nif
XRF ib ig vss sky130_fd_pr__res_xhigh_po w=0.35 l=400
XCF ig vss sky130_fd_pr__cap_mim_m3_1 w=60 l=60
* bypass, held closed by byp through calibration: w 1 so that ig follows ib within ~0.1 us at ss -40 C
* (minimum: 0.2 us); opening it moves ig by ~80 uV
XSF ib byp ig vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
* tails: 12.5 uA at the diode's V_DS, about 12 uA at their own 0.3 V
XMTA sa ig vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 m=5
XMTB sb ig vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 m=5
* pair: wide and short for the lowest V_GS, the headroom at vp = vcm - 0.3 V (gmid.csv nfet L=0.15:
* gm/ID 21.5)
XMA ca vp  sa vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=16
XMB cb vcm sb vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=16
* R_deg: nine of the 2.5 kohm unit that hk_lpf's R uses twice, so R / R_deg = 2/9 holds over corners
* (R7); 1/(22.5 k + 2/gm) = 30.7 uA/V at tt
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
