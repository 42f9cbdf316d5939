.subckt hk_inbuf vdd vss a y
* one copy on ref and one on fb, each into the PFD's and the BBPD's input inverters, so both detectors
* see the pins through alike paths and fb's pin is light (the design review, R21; doc/notes/loop-fb-edge.md)
* in: minimum, 1.3 um of gate on the pin (hk_pcount's fb drove 6 um of detector inputs before)
XMP1 an a   vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMN1 an a   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* out: 2x delay.csv inv into 6 um of gate, about 10 fF
XMP2 y  an  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
XMN2 y  an  vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
.ends hk_inbuf
