* hk_bbpd: bang-bang phase detector of haakclk (architecture sections 3, 5; doc/interfaces.md).
* A StrongARM latch, clocked by ref's rising edge, compares fb (through three inverters, fbn) with vcm; a
* NOR SR latch behind two buffer inverters holds the decision until the next rising edge. early = 1 when
* fb was already high at ref's edge (fb's rising edge came first, the VCO is ahead).
* ref and fb enter through copies of hk_pfd's input inverters with the same load, so a slow edge on
* either pin moves this detector's view of it as it moves the PFD's: the loop's lock point (the BBPD's
* zero) and the proportional path's balance (the PFD's) stay together, and vp rests at vcm in lock
* (doc/notes/bbpd-pfd-balance.md). With ref straight on the tail, ref's 16 ps edges against fb's
* 79 ps in the loop put the two 18 ps apart at tt and about 35 at ss.
* ref low: the four latch nodes precharged to vdd, the tail off, both SR inputs low (hold).
* ref rising: the tail discharges x1/x2 through the input pair; the side whose gate is higher draws more,
* the cross-coupled pairs regenerate, and op (fbn side) or on (vcm side) falls to 0.
* fb swings rail to rail against vcm = vdd/2, so the latch's input offset is worth well under 1 ps; the
* aperture is set by timing: the clock inverter and the latch's decision (20 to 40 ps after the tail
* turns on) against the data path's two inverters, the last one long (l = 0.4) to match them.
* Aperture offset +-0.05 / -5.2 / +0.35 ps at tt / ss / ff (benches/bbpd.sp); the PFD with hk_cp
* balances at -0.5 / -9 / -7 ps with equal 100 ps edges on ref and fb (tt / ss) and 80 ps on fb at ff.
* Without the data inverter and the bridge the aperture was +48 to +79 ps; with the SR latch on op/on
* directly, the decision had memory (doc/notes/bbpd-aperture.md).
* 36 MOSFETs: input inverters 4, clock 2, data inverters 4, latch 12, buffers 4, SR latch 8, output 2.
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
* data: fin through two inverters to the pair (fbn falls as fb rises); the last at l = 0.4 delays fbn
* by the clock inverter and the latch's decision: l = 0.15 / 0.3 / 0.4 / 0.5 put the aperture 17 / 7 / 1
* / -9 ps from the PFD's balance at tt
XMFB1 fbp  fin vdd  vdd sky130_fd_pr__pfet_01v8 w=2.66 l=0.15
XMFB2 fbp  fin vss  vss sky130_fd_pr__nfet_01v8 w=1.33 l=0.15
XMI1 fbn  fbp vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.4
XMI2 fbn  fbp vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.4
* tail, on with the clock: 4 um (twice the pair) for an early, steep turn-on; 2 to 8 um moved the
* aperture by 4 ps
XM1  tail clk vss  vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
* input pair: fbn side and vcm side, equal; their ratio moved the aperture by 1 ps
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
