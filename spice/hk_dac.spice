* hk_dac: 10-bit current-steering integral DAC of haakclk (architecture sections 3, 5; doc/interfaces.md).
* Sinks from the VCO core's mixing nodes ca and cb (each held by a PMOS diode there, at vdd - 0.6 V when hot
* to vdd - 0.95 V at ss -40 C):
*   8 uA fixed into each, and 60 uA steered by D = 64*(number of t high) + b: D/1023 of it to ca, the rest to cb.
* ib: 20 uA from hk_bias into the reference diode here. t0..t14: unary cells of 64 LSB; b0..b5: binary cells
* of 1 to 32 LSB; an input high steers its cell to ca. LSB = 60 uA / 1023 = 58.65 nA.
* Every current source is a multiple m of one unit device (w=0.42 l=18, 1 LSB at the diode's gate), so the
* cells' ratios are exact on the schematic and the diode is 341 units (20 uA / 58.65 nA).
* A cell is one source and two NMOS switches on its own node s: MA to ca, gate = the input; MB to cb, gate =
* vr = 0.8 vdd, made once here by a resistor divider. Input high: MA holds s near ca (or vdd - Vgs when ca is
* high), above vr - Vt, so MB is off and the current goes to ca. Input low: MA is off, MB carries the current as
* a follower with s = vr - Vgs. Only NMOS switches: the previous design's PMOS switch to cb stayed off at
* -40 C on ss and tt, where cb sits near vdd - 0.9 V (doc/notes/dac-cold-cb.md).
* vr sets a trade (doc/notes/dac-nmos-steering.md): s moves by dV = s(ca side) - s(cb side) between the
* states, which moves the source's current (I(ca) + I(cb) rises with the code), while MB in the ca state
* leaks about exp(-dV / (n kT/q)) of the cell. 0.8 vdd gives dV = 0.23 V (ss -40 C) to 0.32 V (ff 125 C):
* total-current variation at most 0.41 % (ff -40 C), MB's leak at most 0.18 % of a cell (125 C), DNL at
* most 0.06 LSB (benches/dac.sp, six corners; runs/dac2 v5; at 0.79 vdd and 0.77 vdd the variation at ff -40 C
* was 0.43 % and 0.45 %). Holds for ca, cb from vdd - 0.95 V to vdd - 0.6 V at -40 C and from vdd - 0.8 V up
* at 125 C; at 125 C with ca near vdd - 0.95 V (0.3 V below where the core holds it) MB's leak reaches
* DNL 0.5 to 0.8 LSB (doc/notes/dac-nmos-steering.md).
* Unit length 18: a unary cell's current moves 0.95 % at l=12 and 0.48 % at l=18 between Vds 0.35 and 0.7 V
* (ss -40 C; 0.79 % and 0.65 % at ff 125 C; runs/dac2/unit.sh); l=19.9 and 20 found no operating point
* at ss -40 C, so 18 keeps a margin from that model edge.
* Every switch body is at vss: with the body on the cell's node, MB's channel in the ca state, with its
* source at cb below ca, leaked 8 nA a cell and the 1-LSB cell read 1.14 LSB (runs/dac2 v3a, ss -40 C).
* 67 MOSFETs: diode 1, fixed sources 2, 21 cells x 3, vr capacitor 1; 5 res_xhigh_po.
.subckt hk_dac vdd vss ib t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 b0 b1 b2 b3 b4 b5 ca cb
* reference diode: 341 units carry ib = 20 uA (weak to moderate inversion)
XMD   ib   ib   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=18 m=341
* fixed 8 uA into each node: 136 units = 7.98 uA (136.4 exact); sets C = 0.2 at D = 0 with hk_v2i's 12 uA
XMFA  ca   ib   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=18 m=136
XMFB  cb   ib   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=18 m=136
* vr = 0.8 vdd: one unit on top, four below, all alike (w=0.69 l=41, ~130 kOhm each at 2 kOhm/sq), so the ratio
* is the units' match and moves with neither corner nor temperature; 2.8 uA at 1.8 V. res_xhigh_po keeps the
* string 200 um long; the nodes sit at fixed fractions of vdd, far from the bias that gave a false DC root in
* hk_dca (doc/notes/dca-xhigh-dc.md); every bench corner found its operating point.
XRV1  vdd  vr   vss sky130_fd_pr__res_xhigh_po w=0.69 l=41
XRV2  vr   vr1  vss sky130_fd_pr__res_xhigh_po w=0.69 l=41
XRV3  vr1  vr2  vss sky130_fd_pr__res_xhigh_po w=0.69 l=41
XRV4  vr2  vr3  vss sky130_fd_pr__res_xhigh_po w=0.69 l=41
XRV5  vr3  vss  vss sky130_fd_pr__res_xhigh_po w=0.69 l=41
* vr hold: NMOS capacitor 20 um2, about 0.2 pF in inversion (vr at 1.37 to 1.51 V); holds vr within 2 mV
* against the MB gates' kicks at a code change (benches/dac.sp transient, ss 125 C)
XMCR  vss  vr   vss  vss sky130_fd_pr__nfet_01v8 w=4 l=5
* unary cells, 64 units = 3.75 uA each. MA, MB w=1: 3.75 uA/um, Vgs 0.70 V at tt 27 C (gmid.csv nfet
* L=0.15), so MB's follower drop stays near one Vgs and s (cb side) at 0.45 V or more (ss -40 C) keeps the
* source saturated; MA and MB alike, so every unary cell leaks the same fraction (a gain, not a DNL).
XMS0   s0    ib   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=18 m=64
XMA0   ca    t0   s0    vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMB0   cb    vr   s0    vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMS1   s1    ib   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=18 m=64
XMA1   ca    t1   s1    vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMB1   cb    vr   s1    vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMS2   s2    ib   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=18 m=64
XMA2   ca    t2   s2    vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMB2   cb    vr   s2    vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMS3   s3    ib   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=18 m=64
XMA3   ca    t3   s3    vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMB3   cb    vr   s3    vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMS4   s4    ib   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=18 m=64
XMA4   ca    t4   s4    vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMB4   cb    vr   s4    vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMS5   s5    ib   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=18 m=64
XMA5   ca    t5   s5    vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMB5   cb    vr   s5    vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMS6   s6    ib   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=18 m=64
XMA6   ca    t6   s6    vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMB6   cb    vr   s6    vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMS7   s7    ib   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=18 m=64
XMA7   ca    t7   s7    vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMB7   cb    vr   s7    vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMS8   s8    ib   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=18 m=64
XMA8   ca    t8   s8    vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMB8   cb    vr   s8    vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMS9   s9    ib   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=18 m=64
XMA9   ca    t9   s9    vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMB9   cb    vr   s9    vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMS10  s10   ib   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=18 m=64
XMA10  ca    t10  s10   vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMB10  cb    vr   s10   vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMS11  s11   ib   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=18 m=64
XMA11  ca    t11  s11   vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMB11  cb    vr   s11   vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMS12  s12   ib   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=18 m=64
XMA12  ca    t12  s12   vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMB12  cb    vr   s12   vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMS13  s13   ib   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=18 m=64
XMA13  ca    t13  s13   vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMB13  cb    vr   s13   vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMS14  s14   ib   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=18 m=64
XMA14  ca    t14  s14   vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMB14  cb    vr   s14   vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
* binary cells, 2^k units (58.65 nA to 1.88 uA). Minimum switches, MA and MB alike: the least gate charge
* into a node that only the cell's own current moves (b0: 0.14 uA/um, Vgs 0.54 V at tt 27 C, weak inversion).
* Settling 511 -> 512 -> 511 at most 3.6 ns on ca, 4.2 ns on cb (runs/dac2 v5, six corners, both holds).
XMSB0 sb0  ib   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=18 m=1
XMAB0 ca    b0   sb0  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMBB0 cb    vr   sb0  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMSB1 sb1  ib   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=18 m=2
XMAB1 ca    b1   sb1  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMBB1 cb    vr   sb1  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMSB2 sb2  ib   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=18 m=4
XMAB2 ca    b2   sb2  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMBB2 cb    vr   sb2  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMSB3 sb3  ib   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=18 m=8
XMAB3 ca    b3   sb3  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMBB3 cb    vr   sb3  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMSB4 sb4  ib   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=18 m=16
XMAB4 ca    b4   sb4  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMBB4 cb    vr   sb4  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMSB5 sb5  ib   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=18 m=32
XMAB5 ca    b5   sb5  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMBB5 cb    vr   sb5  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends hk_dac
