haakclk hk_vco_core bench: the drawn core alone at its highest frequency (band 15, C = 0.8)
* the core's inputs through source impedances like the blocks that feed it in the loop
.option klu
vsup vdd 0 {vdd}
* ib: hk_bias's output mirror (about 1.7 Mohm), taken as 1 Mohm and 30 fF
iib vdd ib 20u
rib vdd ib 1meg
cib ib 0 30f
* ca, cb: the DAC's top code with the V2I at rest, C = 0.8 of 100 uA, through 21 DAC switches
ica ca 0 80u
rca ca 0 2meg
cca ca 0 200f
icb cb 0 20u
rcb cb 0 2meg
ccb cb 0 200f
* band 15, the R8 filter in place as after calibration
vb0 band0 0 {vdd}
vb1 band1 0 {vdd}
vb2 band2 0 {vdd}
vb3 band3 0 {vdd}
vbyp byp 0 0
xdut vdd 0 ib ca cb band0 band1 band2 band3 ckp ckn ck byp hk_vco_core
* hk_dca's input inverters on ckp and ckn
xlpp lp ckp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xlpn lp ckp 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xlnp ln ckn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xlnn ln ckn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
* hk_presc's clock gates on ck
xlkp lk ck vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15
xlkn lk ck 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15
* a kick, every ring node at the rail it holds in the wanted order
.ic v(xdut.a1p)={vdd} v(xdut.a1n)=0 v(xdut.a2p)=0 v(xdut.a2n)={vdd} v(xdut.a3p)={vdd} v(xdut.a3n)=0
+ v(xdut.b1p)=0 v(xdut.b1n)={vdd} v(xdut.b2p)={vdd} v(xdut.b2n)=0 v(xdut.b3p)=0 v(xdut.b3n)={vdd}

.control
set num_threads=1
tran 2p 30n 0 10p
* ckp's rising edges 6 to 16
let vh = v(vdd)[0] / 2
meas tran t6 when v(ckp)=$&vh rise=6
meas tran t16 when v(ckp)=$&vh rise=16
let fmax = 10 / (t16 - t6) / 1e6
echo fmax_mhz = $&fmax
.endc
.end
