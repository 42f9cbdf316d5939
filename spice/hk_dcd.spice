.subckt hk_dcd vdd vss clkout clk cmp
* cmp = 1 when clkout's duty is above 50 %: its mean against vdd/2, both ratios of vdd
* mean of clkout: two 8 ns sections, ripple under 1 mV at 800 MHz
xr1 clkout a1 vss sky130_fd_pr__res_xhigh_po w=0.69 l=14       $ ~40 kOhm: 2 kOhm/sq x 22 sq
xc1 vss a1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=5              $ ~200 fF: tau1 8 ns
xr2 a1 avg vss sky130_fd_pr__res_xhigh_po w=1.41 l=14           $ ~20 kOhm: tau2 8 ns with C2
xc2 vss avg vss vss sky130_fd_pr__nfet_01v8 w=10 l=5            $ ~400 fF: holds the kickback to ~30 mV
* vdd/2 through the same source impedance and filter, so the latch's kickback lands on both inputs
* alike; a plain divider and one cap recovered differently (doc/notes/dcd-kickback.md)
xrt vdd r1 vss sky130_fd_pr__res_xhigh_po w=1.41 l=56           $ 80 kOhm, 1.41 x 56 um: 0.52 % sigma
xrb r1 vss vss sky130_fd_pr__res_xhigh_po w=1.41 l=56           $ 11 uA through the pair (20 uW)
xcr1 vss r1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=5
xrr2 r1 vref vss sky130_fd_pr__res_xhigh_po w=1.41 l=14
xcr2 vss vref vss vss sky130_fd_pr__nfet_01v8 w=10 l=5
* strongarm latch, decides on clk's rising edge
* tail 2 um: ~0.5 mA when clk rises, the decision in ~1 ns of the 10 ns clk-high phase
xt tail clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
* input pair: W L = 4 for 3 sigma 0.4 % of duty (the kit's 3.36 mV um); gm/ID 10.5 (gmid.csv nfet L=1)
xi1 x avg tail vss sky130_fd_pr__nfet_01v8 w=4 l=1
xi2 y vref tail vss sky130_fd_pr__nfet_01v8 w=4 l=1
* cross-coupled pair, L 0.3 (lower mismatch than minimum length, still a fast regeneration)
xn1 on op x vss sky130_fd_pr__nfet_01v8 w=1 l=0.3
xn2 op on y vss sky130_fd_pr__nfet_01v8 w=1 l=0.3
xp1 on op vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3
xp2 op on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3
* precharge, no memory of the last decision
xr3 on clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
xr4 op clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
xr5 x clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
xr6 y clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
* equal buffers: the latch itself on op/on gave an offset that followed the held state
* (doc/notes/dcd-latch-loading.md)
xq1 s on vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xq2 s on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xq3 r op vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xq4 r op vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* sr latch, two nor2; drives the logic's input (10 fF or more)
xa1 m1 s vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15             $ two pfets in series: 2x width
xa2 qb cmp m1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xa3 qb s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xa4 qb cmp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xb1 m2 r vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xb2 cmp qb m2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xb3 cmp r vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xb4 cmp qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends hk_dcd
