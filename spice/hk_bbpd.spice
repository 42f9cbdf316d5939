.subckt hk_bbpd vdd vss ref fb vcm early
* input inverters: copies of hk_pfd's with its 4 um of gate as load, so that slow edges on ref or fb
* move this detector's zero as they move the PFD's balance (doc/notes/bbpd-pfd-balance.md)
XMRI1 rin  ref vdd  vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
XMRI2 rin  ref vss  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMFI1 fin  fb  vdd  vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
XMFI2 fin  fb  vss  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
* clock
XMRC1 clk  rin vdd  vdd sky130_fd_pr__pfet_01v8 w=2.66 l=0.15
XMRC2 clk  rin vss  vss sky130_fd_pr__nfet_01v8 w=1.33 l=0.15
* data: the last inverter long to delay fbn by the clock inverter and the latch's decision;
* l = 0.15 / 0.3 / 0.4 / 0.5 put the aperture 17 / 7 / 1 / -9 ps from the PFD's balance at tt
XMFB1 fbp  fin vdd  vdd sky130_fd_pr__pfet_01v8 w=2.66 l=0.15
XMFB2 fbp  fin vss  vss sky130_fd_pr__nfet_01v8 w=1.33 l=0.15
XMI1 fbn  fbp vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.4
XMI2 fbn  fbp vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.4
* tail: twice the pair for an early, steep turn-on (2 to 8 um moved the aperture by 4 ps)
XM1  tail clk vss  vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
* input pair, equal; fb swings rail to rail against vcm, so the pair's offset is worth well under 1 ps
XM2  x1   fbn tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
XM3  x2   vcm tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
* bridge: the winner may lose its own input device while fbn still moves, and finishes through the
* other one instead of floating at mid-rail; l = 1 moved the aperture +4 ps (doc/notes/bbpd-aperture.md)
XMB  x1   vdd x2   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3
* latch: half the pair, a light load on op/on
XM4  op   on  x1   vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XM5  on   op  x2   vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XM6  op   on  vdd  vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XM7  on   op  vdd  vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
* precharge while ref is low: minimum, a weak fight against the tail while ref rises
XM8  op   clk vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XM9  on   clk vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XM10 x1   clk vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XM11 x2   clk vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* buffers: op and on see the same load in every cycle. On the SR latch directly, their load followed
* the held state and the latch repeated its last decision up to 30 ps past the aperture.
XMA1 opn  op  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMA2 opn  op  vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMA3 onn  on  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMA4 onn  on  vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* sr latch, two nor2: series pfet 4x the nfet for balanced edges
XM12 q    opn p1   vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XM13 p1   qb  vdd  vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XM14 q    opn vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM15 q    qb  vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM16 qb   onn p2   vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XM17 p2   q   vdd  vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XM18 qb   onn vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM19 qb   q   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* output: early = 1 when fb was already high at ref's rising edge (the VCO ahead);
* 1.5x the minimum inverter keeps 10 fF near 40 ps (delay.csv)
XM20 early qb vdd  vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XM21 early qb vss  vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15
.ends hk_bbpd
