* hk_presc: TSPC divide-by-2/3 prescaler (mc = 1: divide by 3), 24 MOSFETs.
* ports: vdd vss ck mc q
*
* Two true-single-phase-clock flip-flops, both rising-edge on ck (the VCO tap buffer, rail to rail):
*   FF1 (a) : a+ = not(a or (mc and q))   the OR-AND is built into FF1's first stage
*   FF2 (b) : b+ = not a
*   q = not b (static inverter: q is a copy of a one ck cycle late)
* mc = 0: a toggles, q has one rising edge every 2 ck cycles. mc = 1: the state (a=0, q=1) is held
* one more cycle, q has one rising edge every 3 ck cycles. mc is looked at only on the ck edge on
* which q falls (FF1's first stage gates it by q): hk_scount may move mc while q is low, and holds it
* from q's rise on. q is high for one ck cycle and low for 1 or 2; the counters count its falling
* edges, and fb's rising edge is retimed by one of them.
*
* Sizes: L = 0.15 um everywhere (speed). Reference point: sizing/delay.csv inv (Wn 1, Wp 2 um) at
* 5 fF, 34.5 ps at tt; the internal nodes load 2 to 4 gates (3 to 6 fF), so each stage is near that
* inverter, series stacks widened by their depth. With 8 fF on q this divides by 2 and 3 correctly up
* to 2.5 GHz at ss 1.71 V 125 C (runs/div presc_t.sp, the 0.4 ns step), and with hk_pcount and
* hk_scount on q at 1.2 GHz ss (benches/divider.sp with tck = 1/1.2 GHz). 52 uW at 800 MHz tt.
.subckt hk_presc vdd vss ck mc q
* ---- FF1, first stage: x1 = not(a + mc*q), pull-up cut while ck is high --------------------------
* three pmos in series (a, mc||q, ck): 1.5 um each (3x the 0.5 um nmos); x1 has the ck-low half
* period to rise, and the stage still works at 2.5 GHz at ss (runs/div presc_t.sp)
xp1  n1 a  vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15      $ a: series stack of 3 (a, mc||q, ck)
xp3  n2 mc n1  vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15      $ mc || q: either low lets x1 rise
xp4  n2 q  n1  vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15      $ (q gates mc)
xp2  x1 ck n2  vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15      $ clock next to x1: with ck high x1 is cut off
*   from the stack: no charge sharing into x1 (doc/notes/div-presc-charge-sharing.md)
xn1  x1 a  vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15    $ a alone pulls x1 low: half the table inverter's nmos,
xn2  x1 mc n3  vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15    $   x1 loads only y1's 1 um nmos (~2 fF); mc and q in series,
xn3  n3 q  vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15    $   the same: that fall has the ck-low half period
* ---- FF1, second stage: y1 precharged high while ck low, y1 = not x1 while ck high ----------------
xp5  y1 ck vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15      $ precharge, half a period to do it
xn4  y1 x1 n4  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15      $ evaluate stack of 2: 2x table nmos
xn5  n4 ck vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15      $   clock foot, same width
* ---- FF1, third stage: a = not y1 while ck high, held while ck low --------------------------------
xp6  a  y1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15      $ drives FF1 and FF2 first stages (~4 fF)
xn6  a  ck n5  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15      $ stack of 2
xn7  n5 y1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15      $   clock next to a: a holds while ck is low
* ---- FF2: b+ = not a --------------------------------------------------------------------------
xp8  n6 a  vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15      $ stack of 2
xp7  x2 ck n6  vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15      $ clock next to x2 (as in FF1)
xn8  x2 a  vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15    $ single nmos
xp9  y2 ck vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15      $ precharge
xn9  y2 x2 n7  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15      $ evaluate stack of 2
xn10 n7 ck vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15      $   clock foot, same width
xp10 b  y2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15      $ b drives the output inverter only
xn11 b  ck n8  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15      $ stack of 2, clock next to b (as in FF1)
xn12 n8 y2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15      $   
* ---- output: q = not b, static; drives FF1's q pair and the counters' clocks -----------------
xp11 q  b  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15      $ table inverter (Wp 2, Wn 1): ~18 fF on q (FF1, hk_pcount's
xn13 q  b  vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15      $   16 flop gates and qn, hk_scount): delay.csv inv 20 fF, 70.7 ps tt
.ends hk_presc
