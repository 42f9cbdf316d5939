* hk_inbuf: the detectors' input buffer of haakclk (architecture sections 3, 5). One copy on ref and one
* on fb, each loaded by the same two input inverters (hk_pfd's and hk_bbpd's), so that both detectors
* see ref and fb through alike paths, and fb's pin carries a light load: hk_pcount's fb reached the
* detectors at about 100 ps against ref's 20, which moved their shared zero to -9 to -28 ps at the pins
* (the design review, R21; doc/notes/loop-fb-edge.md).
* The zero still moves with the pins' edges, by about a fifth of fb's edge beyond ref's, through any
* input stage (benches/balance.sp at tt: -0.1 / -4.6 / -17.6 ps for fb edges of 20 / 40 / 100 ps, with
* 3 um or 1.3 um of gate in the first stage alike); what this buffer gains is fb's faster pin.
.subckt hk_inbuf vdd vss a y
* in: minimum, 1.3 um of gate on the pin (hk_pcount's fb drove 6 um of detector inputs before)
XMP1 an a   vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMN1 an a   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* out: 2x delay.csv inv into the two input inverters behind it (6 um of gate, about 10 fF)
XMP2 y  an  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
XMN2 y  an  vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
.ends hk_inbuf
