.subckt hk_dac vdd vss ib t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 b0 b1 b2 b3 b4 b5 ca cb byp
* every source is m units of w=0.42 l=18, 1 LSB = 60 uA / 1023 = 58.65 nA, so the cells' ratios are
* exact; l = 18 halves l = 12's drift with Vds, and 19.9 found no operating point at ss -40 C
* a cell is one source and two nmos switches on its own node s: MA to ca on its input, MB to cb on vr.
* Only nmos switches: a pmos switch to cb stayed off at -40 C (doc/notes/dac-cold-cb.md). Every
* switch body at vss: on the cell's node, MB leaked 8 nA and the 1-LSB cell read 1.14 LSB.
* reference diode: 341 units carry ib = 20 uA
XMD   ib   ib   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=18 m=341
* reference filter (R24), 6.8 kHz: 0.44 Mohm into the cells' own gates, ~53 pF over 1300 units
XRF   ib   ig   vss sky130_fd_pr__res_xhigh_po w=0.35 l=60
* bypass, held closed by byp through calibration as hk_vco_core's: w 6 so that ig follows ib within
* ~0.1 us at ss -40 C (w 2: 0.2 us); opening it moves ig by ~70 uV
XSF   ib   byp  ig   vss sky130_fd_pr__nfet_01v8 w=6 l=0.15
* fixed 8 uA into each node: 136 units = 7.98 uA (136.4 exact); sets C = 0.2 at D = 0 with hk_v2i's 12 uA
XMFA  ca   ig   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=18 m=136
XMFB  cb   ig   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=18 m=136
* vr = 0.8 vdd from five equal units, a ratio that holds over corners and temperature; it trades the
* total current's rise with the code against MB's leak in the ca state (doc/notes/dac-nmos-steering.md)
XRV1  vdd  vr   vss sky130_fd_pr__res_xhigh_po w=0.69 l=41
XRV2  vr   vr1  vss sky130_fd_pr__res_xhigh_po w=0.69 l=41
XRV3  vr1  vr2  vss sky130_fd_pr__res_xhigh_po w=0.69 l=41
XRV4  vr2  vr3  vss sky130_fd_pr__res_xhigh_po w=0.69 l=41
XRV5  vr3  vss  vss sky130_fd_pr__res_xhigh_po w=0.69 l=41
* vr hold, ~0.2 pF: within 2 mV against the MB gates' kicks at a code change
XMCR  vss  vr   vss  vss sky130_fd_pr__nfet_01v8 w=4 l=5
* unary cells, 64 units: switches at 3.75 uA/um keep s at 0.45 V or more and the source saturated;
* MA and MB alike, so every unary cell leaks the same fraction (a gain, not a DNL)
XMS0   s0    ig   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=18 m=64
XMA0   ca    t0   s0    vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMB0   cb    vr   s0    vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMS1   s1    ig   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=18 m=64
XMA1   ca    t1   s1    vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMB1   cb    vr   s1    vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMS2   s2    ig   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=18 m=64
XMA2   ca    t2   s2    vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMB2   cb    vr   s2    vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMS3   s3    ig   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=18 m=64
XMA3   ca    t3   s3    vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMB3   cb    vr   s3    vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMS4   s4    ig   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=18 m=64
XMA4   ca    t4   s4    vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMB4   cb    vr   s4    vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMS5   s5    ig   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=18 m=64
XMA5   ca    t5   s5    vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMB5   cb    vr   s5    vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMS6   s6    ig   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=18 m=64
XMA6   ca    t6   s6    vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMB6   cb    vr   s6    vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMS7   s7    ig   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=18 m=64
XMA7   ca    t7   s7    vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMB7   cb    vr   s7    vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMS8   s8    ig   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=18 m=64
XMA8   ca    t8   s8    vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMB8   cb    vr   s8    vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMS9   s9    ig   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=18 m=64
XMA9   ca    t9   s9    vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMB9   cb    vr   s9    vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMS10  s10   ig   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=18 m=64
XMA10  ca    t10  s10   vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMB10  cb    vr   s10   vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMS11  s11   ig   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=18 m=64
XMA11  ca    t11  s11   vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMB11  cb    vr   s11   vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMS12  s12   ig   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=18 m=64
XMA12  ca    t12  s12   vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMB12  cb    vr   s12   vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMS13  s13   ig   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=18 m=64
XMA13  ca    t13  s13   vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMB13  cb    vr   s13   vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMS14  s14   ig   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=18 m=64
XMA14  ca    t14  s14   vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMB14  cb    vr   s14   vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
* binary cells, 2^k units: minimum switches, the least gate charge into a node that only the cell's
* own current moves
XMSB0 sb0  ig   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=18 m=1
XMAB0 ca    b0   sb0  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMBB0 cb    vr   sb0  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMSB1 sb1  ig   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=18 m=2
XMAB1 ca    b1   sb1  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMBB1 cb    vr   sb1  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMSB2 sb2  ig   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=18 m=4
XMAB2 ca    b2   sb2  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMBB2 cb    vr   sb2  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMSB3 sb3  ig   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=18 m=8
XMAB3 ca    b3   sb3  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMBB3 cb    vr   sb3  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMSB4 sb4  ig   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=18 m=16
XMAB4 ca    b4   sb4  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMBB4 cb    vr   sb4  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMSB5 sb5  ig   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=18 m=32
XMAB5 ca    b5   sb5  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMBB5 cb    vr   sb5  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends hk_dac
