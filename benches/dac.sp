haakclk hk_dac bench: static transfer over all 1024 codes, C at the ends and mid code, a major-carry glitch
.option reltol=1e-6 abstol=1e-14 vntol=1e-9 klu
vsup vdd 0 {vdd}
iib vdd ib 20u
* the core stood in for by a pmos diode on each of ca and cb (vdd - 0.74 V at 50 uA, tt) with 200 fF
* of mirror gates, and hk_v2i at rest by 12 uA from each, which C includes
vsa vdd sa 0
vsb vdd sb 0
xpa na na sa vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 m=4
xpb nb nb sb vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 m=4
cga na 0 200f
cgb nb 0 200f
iva na 0 12u
ivb nb 0 12u
vma na ca 0
vmb nb cb 0
* inputs: DC levels set by the loop below; the PWL is the transient's 511 -> 512 -> 511, edges 50 ps
vt0 t0 0 dc 0 pwl(0 {vdd} 1u {vdd})
vt1 t1 0 dc 0 pwl(0 {vdd} 1u {vdd})
vt2 t2 0 dc 0 pwl(0 {vdd} 1u {vdd})
vt3 t3 0 dc 0 pwl(0 {vdd} 1u {vdd})
vt4 t4 0 dc 0 pwl(0 {vdd} 1u {vdd})
vt5 t5 0 dc 0 pwl(0 {vdd} 1u {vdd})
vt6 t6 0 dc 0 pwl(0 {vdd} 1u {vdd})
vt7 t7 0 dc 0 pwl(0 0 10n 0 10.05n {vdd} 30n {vdd} 30.05n 0)
vt8 t8 0 dc 0 pwl(0 0 1u 0)
vt9 t9 0 dc 0 pwl(0 0 1u 0)
vt10 t10 0 dc 0 pwl(0 0 1u 0)
vt11 t11 0 dc 0 pwl(0 0 1u 0)
vt12 t12 0 dc 0 pwl(0 0 1u 0)
vt13 t13 0 dc 0 pwl(0 0 1u 0)
vt14 t14 0 dc 0 pwl(0 0 1u 0)
vb0 b0 0 dc 0 pwl(0 {vdd} 10n {vdd} 10.05n 0 30n 0 30.05n {vdd})
vb1 b1 0 dc 0 pwl(0 {vdd} 10n {vdd} 10.05n 0 30n 0 30.05n {vdd})
vb2 b2 0 dc 0 pwl(0 {vdd} 10n {vdd} 10.05n 0 30n 0 30.05n {vdd})
vb3 b3 0 dc 0 pwl(0 {vdd} 10n {vdd} 10.05n 0 30n 0 30.05n {vdd})
vb4 b4 0 dc 0 pwl(0 {vdd} 10n {vdd} 10.05n 0 30n 0 30.05n {vdd})
vb5 b5 0 dc 0 pwl(0 {vdd} 10n {vdd} 10.05n 0 30n 0 30.05n {vdd})
* byp low: the reference filter in, as after calibration, the state in which the codes step in lock
vbyp byp 0 0
xdut vdd 0 ib t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 b0 b1 b2 b3 b4 b5 ca cb byp hk_dac

.control
set num_threads=1
op
let vdv = v(vdd)
set vd = $&vdv
destroy all
setplot new
set keep = $curplot
let ia = vector(1024)*0
let ib = vector(1024)*0
let code = 0
while code < 1024
  let nt = floor(code/64)
  let nb = code % 64
  let i = 0
  while i < 15
    let lv = (nt gt i)*$vd
    set lvs = $&lv
    set iv = $&i
    alter vt$iv = $lvs
    let i = i + 1
  end
  let k = 0
  while k < 6
    let lv = (floor(nb/(2^k)) % 2)*$vd
    set lvs = $&lv
    set kv = $&k
    alter vb$kv = $lvs
    let k = k + 1
  end
  op
  let xa = i(vma)
  let xb = i(vmb)
  set sa = $&xa
  set sb = $&xb
  destroy $curplot
  setplot $keep
  let ia[code] = $sa
  let ib[code] = $sb
  let code = code + 1
end
let lsb = (ia[1023] - ia[0])/1023
let step = ia[1,1023] - ia[0,1022]
let dnl = step/lsb - 1
let idx = vector(1024)
let inl = (ia - ia[0])/lsb - idx
let dnlw = vecmax(abs(dnl))
let inlw = vecmax(abs(inl))
let mono = vecmin(step) gt 0
let sum = ia + ib
let sumvar = 100*(vecmax(sum) - vecmin(sum))/mean(sum)
let clo = (ia[0] + 12u)/(sum[0] + 24u)
let cmid = (ia[512] + 12u)/(sum[512] + 24u)
let chi = (ia[1023] + 12u)/(sum[1023] + 24u)
let fs = 1e6*(ia[1023] - ia[0])
echo dac_dnl_lsb = $&dnlw
echo dac_inl_lsb = $&inlw
echo dac_monotonic = $&mono
echo dac_c_lo = $&clo
echo dac_c_mid = $&cmid
echo dac_c_hi = $&chi
echo dac_fs_ua = $&fs
echo dac_sum_var_pct = $&sumvar
set lsbv = $&lsb
* back to the transient's starting code, 511, so that its operating point matches the PWL at t = 0
let i = 0
while i < 15
  set iv = $&i
  let lv = (i lt 7)*$vd
  set lvs = $&lv
  alter vt$iv = $lvs
  let i = i + 1
end
let k = 0
while k < 6
  set kv = $&k
  alter vb$kv = $vd
  let k = k + 1
end
tran 5p 50n 0 20p
* final values: means over the last 2 ns before each next edge
let wup = (time gt 28n)*(time lt 29.9n)
let wdn = (time gt 48n)*(time lt 49.9n)
let fup = mean(i(vsa)*wup)/mean(wup)
let fdn = mean(i(vsa)*wdn)/mean(wdn)
let tol = 0.5*$lsbv
let mup = (abs(i(vsa) - fup) gt tol)*(time gt 10n)*(time lt 30n)
let mdn = (abs(i(vsa) - fdn) gt tol)*(time gt 30n)*(time lt 50n)
let sup = 1e9*(vecmax(mup*time) - 10n)
let sdn = 1e9*(vecmax(mdn*time) - 30n)
let settle = sup
if sdn > sup
  let settle = sdn
end
echo dac_settle_ns = $&settle
.endc
.end
