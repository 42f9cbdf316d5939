* hk_bbpd: bang-bang phase detector of haakclk (architecture sections 3, 5; doc/interfaces.md).
* A StrongARM latch, clocked by ref's rising edge, compares fb (through one inverter, fbn) with vcm; a NOR
* SR latch behind two buffer inverters holds the decision until the next rising edge. early = 1 when fb was already high at ref's edge
* (fb's rising edge came first, the VCO is ahead).
* ref low: the four latch nodes precharged to vdd, the tail off, both SR inputs low (hold).
* ref rising: the tail discharges x1/x2 through the input pair; the side whose gate is higher draws more,
* the cross-coupled pairs regenerate, and op (fbn side) or on (vcm side) falls to 0.
* fb swings rail to rail against vcm = vdd/2 at about 25 mV/ps, so the latch's input offset is worth well
* under 1 ps; the aperture is set by timing. The latch takes its decision some 20 to 40 ps after ref's
* 50 % point (the tail first has to pull its own node and x1/x2 down while the precharge devices let go);
* fb's inverter delays fb by about that much, and the aperture offset is +7.1 ps tt, +10.1 ps ss,
* +4.2 ps ff (benches/bbpd.sp through runs/bbpd, 2026-12-22). Without the inverter and the bridge it was
* +48 to +79 ps; with the SR latch on op/on directly, the decision had memory (doc/notes/bbpd-aperture.md).
* 28 MOSFETs: fb inverter 2, latch 12, buffers 4, SR latch 8, output inverter 2.
.subckt hk_bbpd vdd vss ref fb vcm early
* input inverters: copies of hk_pfd's (w 2 / 1) with its load (4 um of gate), so that the slews of
* ref and fb shift the two detectors' views of their edges alike
XMRI1 rin  ref vdd  vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
XMRI2 rin  ref vss  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMFI1 fin  fb  vdd  vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
XMFI2 fin  fb  vss  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
* clock: rin inverted onto the tail and the precharge gates (5.7 um)
XMRC1 clk  rin vdd  vdd sky130_fd_pr__pfet_01v8 w=2.66 l=0.15
XMRC2 clk  rin vss  vss sky130_fd_pr__nfet_01v8 w=1.33 l=0.15
* data: fin through two inverters to the pair (fbn falls as fb rises), their delay against the clock
* inverter's and the latch's
XMFB1 fbp  fin vdd  vdd sky130_fd_pr__pfet_01v8 w=2.66 l=0.15
XMFB2 fbp  fin vss  vss sky130_fd_pr__nfet_01v8 w=1.33 l=0.15
XMI1 fbn  fbp vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.4
XMI2 fbn  fbp vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.4
* tail, on with ref: 4 um (twice the pair) for an early, steep turn-on; 2 to 8 um moved the aperture by
* 4 ps (runs/bbpd variants h, i, sized before the buffers were added)
XM1  tail clk vss  vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
* input pair: fbn side and vcm side, equal; their ratio moved the aperture by 1 ps (variants l, o)
XM2  x1   fbn tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
XM3  x2   vcm tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
* bridge between the pair's drains: once the latch has tipped, the winner may lose its own input device
* (fbn still moving during the decision); the bridge lets it finish through the other one instead of
* floating at mid-rail (seen: op held at 0.74 V, doc/notes/bbpd-aperture.md). l=0.3: weak enough
* not to blunt the decision (l=1 moved the aperture +4 ps, variant k)
XMB  x1   vdd x2   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3
* cross-coupled NMOS on the pair's drains and cross-coupled PMOS: 1 um, half the pair, a light load on
* op/on (the SR latch's two gates, about 3 fF)
XM4  op   on  x1   vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XM5  on   op  x2   vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XM6  op   on  vdd  vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XM7  on   op  vdd  vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
* precharge of the outputs and of the pair's drains while ref is low (no memory of the last decision);
* minimum: 10 ns of ref low to precharge, and a weak fight against the tail while ref rises
XM8  op   clk vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XM9  on   clk vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XM10 x1   clk vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XM11 x2   clk vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* buffers: op and on each drive one identical inverter, a load that is the same in every cycle (both
* precharged high, both inverters' outputs low). Driving the SR latch directly loaded op and on by NAND
* gates whose channel charge depended on the held state, and the latch repeated its last decision for
* fb edges up to 30 ps the other side of the aperture (doc/notes/bbpd-aperture.md).
XMA1 opn  op  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMA2 opn  op  vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMA3 onn  on  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMA4 onn  on  vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* SR latch of two NOR2: q = nor(opn, qb), qb = nor(onn, q). fb high = fbn low: the vcm side wins, on
* falls, onn rises and sets q (early); fb low: op falls, opn rises and resets it. Series PMOS 1.68 um
* (4x the NMOS) for balanced edges, well inside the 2 ns
XM12 q    opn p1   vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XM13 p1   qb  vdd  vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XM14 q    opn vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM15 q    qb  vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM16 qb   onn p2   vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XM17 p2   q   vdd  vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XM18 qb   onn vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM19 qb   q   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* output inverter from qb (early = q) for the logic's flip-flop and wire, 10 fF or more: delay.csv
* inv 10 fF: 47 ps for a 0.42/0.84-class inverter; 0.63/1.26 keeps it near 40 ps
XM20 early qb vdd  vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XM21 early qb vss  vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15
.ends hk_bbpd
