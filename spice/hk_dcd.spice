* hk_dcd: duty detector of haakclk's output path, 27 MOSFET instances (23 transistors, 4 MOS capacitors).
* ports: vdd vss clkout clk cmp
*
* clkout's mean (duty x vdd) from a two-section RC is compared with vdd/2 by a StrongARM latch
* clocked on clk's rising edge (a slow logic clock, <= 50 MHz); an SR latch holds the decision:
* cmp = 1 when the duty is above 50 %. Both sides are ratios of vdd, so vdd drops out.
*
* - Averaging: R1 40 kOhm, C1 200 fF; R2 20 kOhm, C2 400 fF (tau 8 ns each). Ripple at the comparator:
*   about 1/(w tau)^2 of the input's fundamental (computed): ~2 mV at 500 MHz, <1 mV at 800 MHz (0.1 % of duty,
*   18 mV a %). A duty step settles to 1 % of itself in ~60 ns (computed, two 8 ns poles): within a 100 ns search step.
* - Reference: a divider of two 80 kOhm (Thevenin 40 kOhm = R1) with C1, then R2 and C2 as on the
*   mean side. The comparator's kickback (~30 mV on each input at clk's edges with 400 fF) then lands
*   and decays alike on both inputs, as common mode. With a plain divider and one cap the two inputs
*   recovered differently (doc/notes/dcd-kickback.md).
* - Input pair W 4 L 1: sigma(Vt) = 3.36 mV um / sqrt(W L) = 1.7 mV a device (the kit's mismatch
*   figure), 2.4 mV for the pair, 3 sigma 7.1 mV = 0.40 % of duty; the divider's res_xhigh_po
*   (4.64 % um / sqrt(W L): 0.52 % each at 1.41 x 56 um) adds 0.18 % of vdd, 3 sigma 0.55 % of duty;
*   3 sigma together 0.68 %. Latch devices at L 0.3 add less (their offset is divided by the pair's gain).
* - Latch outputs feed equal inverters before the SR latch: loading the StrongARM's outputs with the
*   latch itself gave a 6 to 10 mV offset that followed the held state (doc/notes/dcd-latch-loading.md).
* MOS capacitors: nfet gate on the node, source, drain and body at vss; the node sits near vdd/2,
* above threshold, so the channel is on: ~8.5 fF/um^2 (kit tox 4.15 nm).
.subckt hk_dcd vdd vss clkout clk cmp
* ---- mean of clkout ---------------------------------------------------------------------------------
xr1 clkout a1 vss sky130_fd_pr__res_xhigh_po w=0.69 l=14       $ ~40 kOhm: 2 kOhm/sq x 22 sq
xc1 vss a1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=5              $ ~200 fF: tau1 8 ns
xr2 a1 avg vss sky130_fd_pr__res_xhigh_po w=1.41 l=14           $ ~20 kOhm: tau2 8 ns with C2
xc2 vss avg vss vss sky130_fd_pr__nfet_01v8 w=10 l=5            $ ~400 fF: holds the kickback to ~30 mV
* ---- vdd/2, with the same source impedance and filter --------------------------------------------
xrt vdd r1 vss sky130_fd_pr__res_xhigh_po w=1.41 l=56           $ 80 kOhm, 1.41 x 56 um: 0.52 % sigma
xrb r1 vss vss sky130_fd_pr__res_xhigh_po w=1.41 l=56           $ 11 uA through the pair (20 uW)
xcr1 vss r1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=5
xrr2 r1 vref vss sky130_fd_pr__res_xhigh_po w=1.41 l=14
xcr2 vss vref vss vss sky130_fd_pr__nfet_01v8 w=10 l=5
* ---- StrongARM latch: precharged while clk is low, decides on clk's rising edge ------------------
* tail 2 um: ~0.5 mA when clk rises, the decision in ~1 ns of the 10 ns clk-high phase
xt tail clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
* input pair: offset (see above); gmid.csv nfet L=1 Vgs=0.76: gm/ID 10.5, 3.96 uA/um
xi1 x avg tail vss sky130_fd_pr__nfet_01v8 w=4 l=1
xi2 y vref tail vss sky130_fd_pr__nfet_01v8 w=4 l=1
* cross-coupled pair, L 0.3 (lower mismatch than minimum length, still a fast regeneration)
xn1 on op x vss sky130_fd_pr__nfet_01v8 w=1 l=0.3
xn2 op on y vss sky130_fd_pr__nfet_01v8 w=1 l=0.3
xp1 on op vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3
xp2 op on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3
* precharge of outputs and of the pair's drains (no memory of the last decision), minimum-ish
xr3 on clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
xr4 op clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
xr5 x clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
xr6 y clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
* ---- equal buffers: s, r high on a decision, both low while precharged --------------------------
xq1 s on vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xq2 s on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xq3 r op vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xq4 r op vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* ---- SR latch of two NOR2: s sets cmp, r clears it; drives the logic's input (>= 10 fF) ---------
xa1 m1 s vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15             $ two pfets in series: 2x width
xa2 qb cmp m1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xa3 qb s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xa4 qb cmp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xb1 m2 r vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xb2 cmp qb m2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xb3 cmp r vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xb4 cmp qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends hk_dcd
