haakclk hk_vco_core bench: the drawn core alone at its highest frequency (band 15, C = 0.8)
* A plain ngspice deck: the models, .param vdd, the temperature and the cell (the extracted core) come
* from signoff. Band 15 (band0..band3 high), byp low (the R8 filter in place, as after calibration).
* The core's inputs are currents through source impedances like the blocks that feed it in the loop:
*   ib: 20 uA from hk_bias's output mirror (pfet W 0.7 / L 1, m = 16, 1.8 uA/um: gmid.csv gm/id 8.2,
*   gm/gds 271, so 1.7 Mohm), taken as 1 Mohm and 30 fF (its drain and the wire);
*   ca, cb: the DAC's top code with the V2I at rest, C = 0.8 of 100 uA (doc/interfaces.md: I(ca) +
*   I(cb) = 100 uA), pulled out of the core by sinks of 2 Mohm and 200 fF each (21 DAC switches, each
*   cascoding an L = 18 source, and the V2I's output on each node: more than 2 Mohm; the DAC
*   bench's stand-in for the core carries 200 fF).
* Tap loads as in the loop (spice/hk_afe.spice): ckp and ckn each drive hk_dca's input inverter (pfet W 2,
* nfet W 1, L 0.15), ck drives hk_presc's clock gates (pfet W 4.5, nfet W 4 in all, L 0.15).
* The ring starts from a kick (every ring node at the rail it holds in the wanted order, as the vco
* bench does), runs 30 ns, and the frequency is read from ckp's rising edges 6 to 16.
* Figure: fmax_mhz.
.option klu
vsup vdd 0 {vdd}
iib vdd ib 20u
rib vdd ib 1meg
cib ib 0 30f
ica ca 0 80u
rca ca 0 2meg
cca ca 0 200f
icb cb 0 20u
rcb cb 0 2meg
ccb cb 0 200f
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
.ic v(xdut.a1p)={vdd} v(xdut.a1n)=0 v(xdut.a2p)=0 v(xdut.a2n)={vdd} v(xdut.a3p)={vdd} v(xdut.a3n)=0
+ v(xdut.b1p)=0 v(xdut.b1n)={vdd} v(xdut.b2p)={vdd} v(xdut.b2n)=0 v(xdut.b3p)=0 v(xdut.b3n)={vdd}

.control
set num_threads=1
tran 2p 30n 0 10p
let vh = v(vdd)[0] / 2
meas tran t6 when v(ckp)=$&vh rise=6
meas tran t16 when v(ckp)=$&vh rise=16
let fmax = 10 / (t16 - t6) / 1e6
echo fmax_mhz = $&fmax
.endc
.end
