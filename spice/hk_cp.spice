* hk_cp: current-steering charge pump of haakclk, the proportional path's pump (architecture sections 3, 5;
* doc/interfaces.md). I_cp = 80 uA = 4 x ib, sourced into vp while up, sunk from vp while dn.
* Both sources run all the time; each pair of switches steers its source either into vp or into vx,
* the output of a unity-gain buffer that follows vp, so the off branch's drain sits at vp and the
* sources' drains do not move when the switches change (no charge sharing into vp).
*   up = 1 (upb = 0): XMPU on, the PMOS source's 80 uA into vp;  up = 0: XMPUB on, into vx.
*   dn = 1 (dnb = 0): XMND on, the NMOS sink's 80 uA out of vp;  dn = 0: XMNDB on, out of vx.
* Mirrors: W = 2 um fingers at the table's own width (sizing/gmid.csv is at W = 2 um), counts set
* the ratios. ib (20 uA from hk_bias) enters the NMOS diode XMN0.
* The buffer is a five-transistor OTA with a 40 uA tail: it carries the difference of the two
* branches only while one switch is on alone (|phase error| plus a few ps a cycle in lock); the MOS
* capacitor on vx holds vx through those ps. Its NMOS pair needs vp above about 0.75 V at tt (the
* tail's drain is at 0.22 V with vp at vcm, runs/pfd/cp_dc.sp); below that vx lags vp, which matters
* only during acquisition, when vp is far from vcm. In lock (runs/pfd/cp_lpf.sp, hk_lpf to vcm, 300 ps
* phase steps) vx stays within 60 mV of vp at tt, ss and ff.
* Figures, runs/pfd/cp_mm.sp (DC, switches held), I_up / I_dn in uA at vp = vcm - 0.3, vcm, vcm + 0.3 V:
*   tt 80.07/78.57, 79.94/79.52, 79.37/79.68: mismatch 1.9 % worst (at the low end), 0.5 % at vcm;
*   ss (1.71 V, 125 C) 80.45/77.82, 80.29/79.05, 79.55/79.23: 3.3 % worst;
*   ff (1.89 V, -40 C) 80.05/78.89, 79.90/79.94, 79.40/80.15: 1.5 % worst.
* benches/pfd.sp prints the same worst figure (cp_mismatch_pct). Supply 155 uA at tt besides ib.
* 15 MOSFETs: mirrors 5, switches 4, buffer 5, MOS capacitor 1.
.subckt hk_cp vdd vss ib up upb dn dnb vp

* ---- references ----
* ib diode: 2 fingers w=2 l=2, 20 uA = 5 uA/um; gmid.csv nfet L=1 Vgs=0.8: 5.8 uA/um, gm/ID 8.8
* (L = 2 um for the sink's output resistance; runs/pfd/cp_dc.sp: Vgs 0.85 V at tt)
XMN0 ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=2
* 20 uA into the PMOS diode: a copy of XMN0 (its V_DS 0.66 V against the diode's 0.85 V)
XMN3 pg ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=2
* PMOS diode, 12 fingers w=2 l=1, 0.83 uA/um: gmid.csv pfet L=1 Vsg=1.1: 0.68 uA/um, gm/gds 407
* (long and in moderate inversion for output resistance; V_SG 1.14 V at tt leaves pg at 0.66 V)
XMP0 pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=12
* ---- the two sources ----
* NMOS sink, 80 uA: 8 fingers = 4 x XMN0. Over vp = 0.6 to 1.2 V its drain (ns) moves 0.54 to 0.77 V
* and the current 1.4 % (gmid.csv nfet L=1 Vgs=0.8: gm/gds 116; L = 2 halves gds, runs/pfd/cp_dc.sp)
XMN1 ns ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=10
* PMOS source, 80 uA: 49 fingers = 4.08 x XMP0, the 2 % over 4 paying for its lower V_SD (0.7 V
* against the diode's 1.14 V) and the sink's higher V_DS: up - dn at vcm 0.5 / 1.6 / 0.1 % at tt / ss /
* ff (runs/pfd/cp_mm.sp); gmid.csv pfet L=1 Vsg=1.1: gm/gds 407, 0.9 % over the 0.6 V swing of vp
XMP1 ps pg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=61

* ---- switches: minimum length for speed and the least charge ----
* PMOS pair, w=8: on with V_SG = V(ps) about 1.1 V it carries 80 uA at V_SD 0.2 V (gmid.csv pfet
* L=0.15 Vsg=1.1: 30 uA/um); wide enough that ps stays 0.52 V below vdd at vp = 1.2 V (tt), where the
* source (l=1, V_SG 1.14 V) still sits in saturation (runs/pfd/cp_dc.sp)
XMPU  vp upb ps vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15
XMPUB vx up  ps vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15
* NMOS pair, w=2: on with V_GS = vdd - V(ns) about 1.07 V (gmid.csv nfet L=0.15 Vgs=1.1:
* 117 uA/um), 80 uA at 0.17 V drop at vp = 0.9 V
XMND  vp dn  ns vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
XMNDB vx dnb ns vss sky130_fd_pr__nfet_01v8 w=2 l=0.15

* ---- replica buffer: vx follows vp ----
* tail 40 uA: 4 fingers = 2 x XMN0
XMNT tl ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=4
* NMOS pair, 20 uA each on 20 um, l=0.5: gmid.csv nfet L=0.5 Vgs=0.7: gm/ID 16, 2.15 uA/um;
* XMNA's gate is vp (+), XMNB's gate and drain are vx (-, the output)
XMNA oa vp tl vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=4
XMNB vx vx tl vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=4
* PMOS mirror load, short and wide to keep oa high (vdd - 0.76 V): gmid.csv pfet L=0.15 Vsg=0.8:
* 4.4 uA/um, gm/ID 10; leaves XMNA in saturation up to vp = 1.3 V at tt
XMPA oa oa vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 m=2
XMPB vx oa vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 m=2
* vx hold: NMOS capacitor, 60 um2, about 0.5 pF in inversion (vx above 0.6 V); with the buffer's
* gm (0.3 mS) a single pole near 100 MHz, and 80 uA for 60 ps moves it 10 mV
XMC vss vx vss vss sky130_fd_pr__nfet_01v8 w=10 l=3 m=2
.ends hk_cp
