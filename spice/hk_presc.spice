.subckt hk_presc vdd vss ck mc q
* tspc divide by 2 (mc = 0) or 3 (mc = 1), two flops rising on ck: a+ = not(a or (mc and q)),
* b+ = not a, q = not b. mc counts only on the ck edge that makes q fall, so hk_scount may move it
* while q is low. Each stage near delay.csv's inverter, stacks widened by their depth.
* ff1, first stage: x1 = not(a + mc*q), pull-up cut while ck is high
* three pmos in series, 3x the nmos: x1 has the ck-low half period to rise
xp1  n1 a  vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15      $ a: series stack of 3 (a, mc||q, ck)
xp3  n2 mc n1  vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15      $ mc || q: either low lets x1 rise
xp4  n2 q  n1  vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15      $ (q gates mc)
xp2  x1 ck n2  vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15      $ clock next to x1: with ck high x1 is cut off
*   from the stack: no charge sharing into x1 (doc/notes/div-presc-charge-sharing.md)
xn1  x1 a  vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15    $ a alone pulls x1 low: half the table inverter's nmos,
xn2  x1 mc n3  vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15    $   x1 loads only y1's 1 um nmos (~2 fF); mc and q in series,
xn3  n3 q  vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15    $   the same: that fall has the ck-low half period
* ff1, second stage: y1 precharged high while ck low, y1 = not x1 while ck high
xp5  y1 ck vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15      $ precharge, half a period to do it
xn4  y1 x1 n4  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15      $ evaluate stack of 2: 2x table nmos
xn5  n4 ck vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15      $   clock foot, same width
* ff1, third stage: a = not y1 while ck high, held while ck low
xp6  a  y1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15      $ drives FF1 and FF2 first stages (~4 fF)
xn6  a  ck n5  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15      $ stack of 2
xn7  n5 y1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15      $   clock next to a: a holds while ck is low
* ff2: b+ = not a
xp8  n6 a  vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15      $ stack of 2
xp7  x2 ck n6  vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15      $ clock next to x2 (as in FF1)
xn8  x2 a  vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15    $ single nmos
xp9  y2 ck vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15      $ precharge
xn9  y2 x2 n7  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15      $ evaluate stack of 2
xn10 n7 ck vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15      $   clock foot, same width
xp10 b  y2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15      $ b drives the output inverter only
xn11 b  ck n8  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15      $ stack of 2, clock next to b (as in FF1)
xn12 n8 y2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
* output: q = not b, static; FF1's q pair and the counters' clocks
xp11 q  b  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15      $ table inverter (Wp 2, Wn 1): ~18 fF on q (FF1, hk_pcount's
xn13 q  b  vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15      $   16 flop gates and qn, hk_scount): delay.csv inv 20 fF, 70.7 ps tt
.ends hk_presc
