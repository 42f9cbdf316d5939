haakclk reference filters of hk_dac and hk_v2i (R24): corner with the bypass open, the kick of opening it
* each block's ib from an ideal 20 uA with a unit ac part; ca and cb held where the core's diodes hold them
vsup vdd 0 {vdd}
iid vdd ibd dc 20u ac 1
iiv vdd ibv dc 20u ac 1
vca ca 0 {vdd-0.75}
vcb cb 0 {vdd-0.75}
vcm vcm 0 {vdd/2}
* the dac at mid code, 511
vt0 t0 0 {vdd}
vt1 t1 0 {vdd}
vt2 t2 0 {vdd}
vt3 t3 0 {vdd}
vt4 t4 0 {vdd}
vt5 t5 0 {vdd}
vt6 t6 0 {vdd}
vt7 t7 0 0
vt8 t8 0 0
vt9 t9 0 0
vt10 t10 0 0
vt11 t11 0 0
vt12 t12 0 0
vt13 t13 0 0
vt14 t14 0 0
vb0 b0 0 {vdd}
vb1 b1 0 {vdd}
vb2 b2 0 {vdd}
vb3 b3 0 {vdd}
vb4 b4 0 {vdd}
vb5 b5 0 {vdd}
* byp: low for the first .ac (the filters in, as in lock), high for the last; the transient opens it at
* 1 us with a 100 ps edge
vbyp byp 0 dc 0 pwl(0 {vdd} 1u {vdd} 1.0001u 0)
xdac vdd 0 ibd t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 b0 b1 b2 b3 b4 b5 ca cb byp hk_dac
xv2i vdd 0 ibv vcm vcm ca cb byp hk_v2i
* device bypass off: the dac's filtered line holds only gate charge
.options bypass=0 method=trap reltol=1e-5 vntol=1e-8 abstol=1e-14

.control
set num_threads=1
op
let vdv = v(vdd)
set vd = $&vdv
ac dec 40 100 1meg
let hd = db(v(xdac.ig)/v(ibd))
let hv = db(v(xv2i.ig)/v(ibv))
meas ac fd when hd=-3
meas ac fv when hv=-3
let fdk = fd/1e3
let fvk = fv/1e3
let fmax = fdk
if fvk > fdk
  let fmax = fvk
end
echo ref_dac_khz = $&fdk
echo ref_v2i_khz = $&fvk
echo ref_filter_khz = $&fmax
tran 1n 2u 0 2n
* the kick: the step each line keeps against its diode's node, 0.5 us after the switch opened
let dd = v(xdac.ig) - v(ibd)
let dv = v(xv2i.ig) - v(ibv)
meas tran d0 find dd at=0.99u
meas tran d1 find dd at=1.5u
meas tran v0 find dv at=0.99u
meas tran v1 find dv at=1.5u
let kd = abs(d1 - d0)*1e6
let kv = abs(v1 - v0)*1e6
let kmax = kd
if kv > kd
  let kmax = kv
end
echo ref_dac_kick_uv = $&kd
echo ref_v2i_kick_uv = $&kv
echo ref_kick_uv = $&kmax
* bypass closed, as through calibration: the gates follow ib within tens of ns
alter vbyp dc = $vd
ac dec 20 1k 1g
let hd = db(v(xdac.ig)/v(ibd))
let hv = db(v(xv2i.ig)/v(ibv))
meas ac fdb when hd=-3
meas ac fvb when hv=-3
let fdbm = fdb/1e6
let fvbm = fvb/1e6
echo ref_dac_byp_mhz = $&fdbm
echo ref_v2i_byp_mhz = $&fvbm
.endc
.end
