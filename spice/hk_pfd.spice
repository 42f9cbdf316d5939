.subckt hk_pfd vdd vss en ref fb up upb dn dnb
* the nine-nand detector ("A Difference Detector PFD for Low Jitter PLL", section 1, Fig. 2) on
* inverted inputs, so that it compares rising edges; en low holds both sides cleared (R2)
* gates: nmos 1 um per input of the stack, pmos 2 um, delay.csv's inverter with its pull-down
* scaled for the stack; the two switch drivers at twice that

* input inverters (delay.csv inv 5 fF: 34.5 ps); equal for ref and fb, so they add no offset
XPRI ri ref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
XNRI ri ref vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XPFI fi fb  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
XNFI fi fb  vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15

* up side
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
* outputs: upb0 -> upx -> upb (strong, into the pump's switch to vp) -> up (to the replica node, one
* gate later, so the source's drain never floats into vp): doc/notes/pfd-switch-edges.md,
* doc/notes/pfd-break-before-make.md
XPUX upx upb0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
XNUX upx upb0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
* ~25 fF: 2x delay.csv's inverter, about 40 ps
XPUB upb upx vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
XNUB upb upx vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
XPUI up upb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
XNUI up upb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15

* dn side: the same gates on fb; dnb0 is the latch's output, dnb the port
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

* reset: the shorter of up and dn lasts about five times the pump switches' turn-on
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
