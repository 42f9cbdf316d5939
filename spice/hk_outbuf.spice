.subckt hk_outbuf vdd vss in out
* four inverters tapered by 3: an even count keeps ck's phase, so a higher duty code still lengthens
* the output's high phase
* stage 1: a sixth of the last over three tapers, ~3 fF on hk_dca's ck
xp1 n1 in vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15
xn1 n1 in vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15
* stage 2
xp2 n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.15
xn2 n2 n1 vss vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.15
* stage 3
xp3 n3 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15
xn3 n3 n2 vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=0.15
* stage 4, into 250 fF: the smallest that keeps the rise near 100 ps at ss 125 C (150 ps allowed);
* the pfet 2.5x the nfet for rise and fall near each other (doc/notes/outbuf-size.md)
xp4 out n3 vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15
xn4 out n3 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15
.ends hk_outbuf
