* hk_pfd: tri-state NAND phase-frequency detector of haakclk (architecture sections 3, 5;
* doc/interfaces.md). The conventional nine-NAND detector ("A Difference Detector PFD for Low Jitter
* PLL", section 1, Fig. 2): per input a NAND2 edge gate, a NAND2-NAND2 latch and a NAND3 output, and a
* NAND4 that resets both sides once both have fired. The nine-gate core acts on falling edges, so an
* inverter on each input makes it compare the rising edges of ref and fb.
*   up (upb low) from ref's rising edge, dn from fb's, both cleared together by the reset;
*   reset: NAND4 -> NAND2 (en) -> INV into the latch and output gates, with the NAND4's and the
*   output chain's delays the shorter of up and dn lasts 182 / 230 / 148 ps at tt / ss / ff, about
*   five times the CP switches' turn-on (mid-swing of the gate to 90 % of I_cp: 23 to 41 ps),
*   runs/pfd/pfd_one.sp with hk_cp;
*   en low forces the reset line low: both sides held cleared, up = dn = 0 for any phase (R2).
* Outputs: upb drives the CP's PMOS switch into vp, up (its inverse, one gate later) the PMOS switch to
* the CP's replica node; dn drives the NMOS switch into vp, dnb (one gate later) the one to the replica
* node. Strong inverters drive the switches into vp (pfd-switch-edges.md); the order of the pairs is
* in pfd-break-before-make.md. up and dn are equally long; dn comes one gate earlier than up.
* Gates: L = 0.15; NMOS W = 1 um per input of the stack (NAND2 2 um, NAND3 3 um, NAND4 4 um), PMOS
* 2 um: the inverter of sizing/delay.csv (inv, Wn 1, Wp 2: 34.5 ps at 5 fF, rise 32.7 / fall 36.3 ps)
* with its pull-down scaled for the stack; the two switch drivers at twice that.
* 64 MOSFETs: inverters 2 x 2 in, 5 x 2 out, 2 reset; NAND2 6 x 4 + 4 (en); NAND3 2 x 6; NAND4 8.
* Bench: benches/pfd.sp (dead zone, gain near zero, offset, en low, with hk_cp).
.subckt hk_pfd vdd vss en ref fb up upb dn dnb

* input inverters (delay.csv inv 5 fF: 34.5 ps); equal for ref and fb, so they add no offset
XPRI ri ref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
XNRI ri ref vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XPFI fi fb  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
XNFI fi fb  vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15

* ---- up side ----
* ua = NAND(ri, upb0): edge gate; rises on ref's rising edge unless up is already on
XPUA1 ua ri  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
XPUA2 ua upb0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
XNUA1 ua ri  xua vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
XNUA2 xua upb0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
* ub = NAND(ua, uc), uc = NAND(ub, rst): the latch that remembers the edge until the reset
XPUB1 ub ua  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
XPUB2 ub uc  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
XNUB1 ub ua  xub vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
XNUB2 xub uc vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
XPUC1 uc ub  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
XPUC2 uc rst vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
XNUC1 uc ub  xuc vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
XNUC2 xuc rst vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
* upb0 = NAND(ua, ub, rst): the latch's output; into the edge gate, the NAND4 path and the output chain
XPUO1 upb0 ua  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
XPUO2 upb0 ub  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
XPUO3 upb0 rst vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
XNUO1 upb0 ua  xuo1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15
XNUO2 xuo1 ub xuo2 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15
XNUO3 xuo2 rst vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15
* outputs: upb0 -> INV -> upx -> INV (strong) -> upb -> INV -> up. The CP's switch into vp is driven by
* a strong inverter (sharp edges: its effective on-time does not hang on where its threshold sits in a
* slow edge; pfd-switch-edges.md), and the switch to the replica node by one more inverter, so that it
* turns off after the one into vp turns on (no gap: the source's drain never floats as vp's switch
* closes) and on after it turns off, when a floating drain gives its charge to the replica node, not
* to vp (pfd-break-before-make.md)
XPUX upx upb0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
XNUX upx upb0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
* drives the PMOS switch (w=8) and the next inverter, about 25 fF: 2x the inverter (delay.csv inv
* 20 fF: 70.7 ps for 1x, so about 40 ps here)
XPUB upb upx vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
XNUB upb upx vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
XPUI up upb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
XNUI up upb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15

* ---- dn side: the same gates on fb; dnb0 is the latch's output, dnb the port ----
XPDA1 da fi  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
XPDA2 da dnb0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
XNDA1 da fi  xda vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
XNDA2 xda dnb0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
XPDB1 db da  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
XPDB2 db dc  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
XNDB1 db da  xdb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
XNDB2 xdb dc vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
XPDC1 dc db  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
XPDC2 dc rst vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
XNDC1 dc db  xdc vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
XNDC2 xdc rst vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
XPDO1 dnb0 da  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
XPDO2 dnb0 db  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
XPDO3 dnb0 rst vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
XNDO1 dnb0 da  xdo1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15
XNDO2 xdo1 db xdo2 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15
XNDO3 xdo2 rst vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15
* outputs: dnb0 -> INV (strong) -> dn -> INV -> dnb, for the same reasons as up's
XPDI dn dnb0 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
XNDI dn dnb0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
XPDN dnb dn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
XNDN dnb dn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15

* ---- reset ----
* r0 = NAND(ua, ub, da, db): low once both sides have fired
XPR1 r0 ua vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
XPR2 r0 ub vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
XPR3 r0 da vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
XPR4 r0 db vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
XNR1 r0 ua xr1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
XNR2 xr1 da xr2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
XNR3 xr2 ub xr3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
XNR4 xr3 db vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
* r1 = NAND(r0, en): high while resetting, and high for as long as en is low
XPE1 r1 r0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
XPE2 r1 en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
XNE1 r1 r0 xe vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
XNE2 xe en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
* rst = INV(r1): the active-low reset into the four latch and output gates (about 20 fF)
XPRS rst r1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
XNRS rst r1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends hk_pfd
