.subckt hk_presc vdd vss ck mc q
* tspc divide by 2 (mc = 0) or 3 (mc = 1), two flops rising on ck: a+ = not(a or (mc and q)),
* b+ = not a, q = not b. mc counts only on the ck edge that makes q fall, so hk_scount may move it
* while q is low. Each stage near delay.csv's inverter, stacks widened by their depth.
* ff1, first stage: x1 = not(a + mc*q), pull-up cut while ck is high
* three pmos in series, 3x the nmos: x1 has the ck-low half period to rise
xp1  n1 a  vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
xp3  n2 mc n1  vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15    $ mc || q: either low lets x1 rise
xp4  n2 q  n1  vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
xp2  x1 ck n2  vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15    $ ck next to x1: no charge sharing into x1 (doc/notes/div-presc-charge-sharing.md)
xn1  x1 a  vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15    $ x1 loads only y1's nmos, ~2 fF
xn2  x1 mc n3  vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xn3  n3 q  vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
* ff1, second stage: y1 precharged high while ck low, y1 = not x1 while ck high
xp5  y1 ck vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15      $ precharge
xn4  y1 x1 n4  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15      $ evaluate, 2x for the stack
xn5  n4 ck vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
* ff1, third stage: a = not y1 while ck high, held while ck low
xp6  a  y1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15      $ a drives both flops' first stages, ~4 fF
xn6  a  ck n5  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xn7  n5 y1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15      $ ck next to a: a holds while ck is low
* ff2: b+ = not a
xp8  n6 a  vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xp7  x2 ck n6  vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15      $ ck next to x2, as in ff1
xn8  x2 a  vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xp9  y2 ck vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15      $ precharge
xn9  y2 x2 n7  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xn10 n7 ck vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp10 b  y2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xn11 b  ck n8  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15      $ ck next to b, as in ff1
xn12 n8 y2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
* output: q = not b, static; FF1's q pair and the counters' clocks
xp11 q  b  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15      $ delay.csv's inverter: ~18 fF on q, ff1 and the counters' clocks
xn13 q  b  vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends hk_presc
