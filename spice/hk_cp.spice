.subckt hk_cp vdd vss ib up upb dn dnb vp
* both sources run all the time; each switch pair steers its source into vp or into vx, which follows
* vp, so the sources' drains do not move when the switches change (no charge sharing into vp)

* ib diode: 5 uA/um, gm/ID 8.8 (gmid.csv nfet L=1); L = 2 for the sink's output resistance
XMN0 ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=2
* 20 uA into the pmos diode
XMN3 pg ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=2
* pmos diode: long, moderate inversion for output resistance (gm/gds 407); V_SG 1.14 V at tt
XMP0 pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=12

* nmos sink, 4x XMN0: over vp = 0.6 to 1.2 V the current moves 1.4 %; L = 2 halves gds
XMN1 ns ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=8
* pmos source, 4.08x XMP0: the 2 % over 4 pays for its lower V_SD and the sink's higher V_DS
* (doc/notes/cp-sizing.md)
XMP1 ps pg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=49

* switches: minimum length for speed and the least charge
* pmos pair: 80 uA at V_SD 0.2 V (gmid.csv pfet L=0.15: 30 uA/um); ps stays 0.52 V below vdd at
* vp = 1.2 V, the source saturated
XMPU  vp upb ps vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15
XMPUB vx up  ps vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15
* nmos pair: 80 uA at 0.17 V drop at vp = 0.9 V (gmid.csv nfet L=0.15: 117 uA/um)
XMND  vp dn  ns vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
XMNDB vx dnb ns vss sky130_fd_pr__nfet_01v8 w=2 l=0.15

* replica buffer: vx follows vp. It carries the branches' difference only while one switch is on
* alone; its nmos pair needs vp above about 0.75 V, so vx lags vp only during acquisition.
* tail 40 uA
XMNT tl ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=4
* pair: gm/ID 16 (gmid.csv nfet L=0.5); vp on XMNA (+), vx on XMNB (-, the output)
XMNA oa vp tl vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=4
XMNB vx vx tl vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=4
* load: short and wide to keep oa high, XMNA saturated up to vp = 1.3 V at tt
XMPA oa oa vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 m=2
XMPB vx oa vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 m=2
* vx hold, ~0.5 pF: with the buffer's 0.3 mS a pole near 100 MHz; 80 uA for 60 ps moves it 10 mV
XMC vss vx vss vss sky130_fd_pr__nfet_01v8 w=10 l=3 m=2
.ends hk_cp
