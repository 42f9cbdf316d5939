haakclk pfd bench: hk_pfd into hk_cp, net charge per reference cycle against phase; en low; pump mismatch
* vp held at vdd/2; fb's edges later than ref's by dt; en rises at 0.5 ns, so each run starts from the
* detector's reset state, and one event a run is measured
.option reltol=1e-5 klu
.param dt=0 tb=2n en_on=1 upm=1 dnm=0
vsup vdd 0 {vdd}
iib vdd ib 20u
ven en 0 pulse(0 {vdd*en_on} 0.5n 50p 50p 1 2)
vref ref 0 pulse(0 {vdd} {tb} 50p 50p 9.95n 20n)
vfb fb 0 pulse(0 {vdd} {tb+dt} 50p 50p 9.95n 20n)
xpfd vdd 0 en ref fb up upb dn dnb hk_pfd
xcp vdd 0 ib up upb dn dnb vp hk_cp
vvp vp 0 {vdd/2}
* mismatch pump: its switch inputs from DC sources (upm, dnm: 1 = on), vp at vcm + vdv
iibm vdd ibm 20u
vum um 0 {vdd*upm}
vumb umb 0 {vdd*(1-upm)}
vdm dm 0 {vdd*dnm}
vdmb dmb 0 {vdd*(1-dnm)}
xcpm vdd 0 ibm um umb dm dmb vpm hk_cp
vcmm vc 0 {vdd/2}
vdv vpm vc 0
* the loop filter on its own: an ac current into vp, vcm at ground
ilpf 0 vl dc 0 ac 1
xlpf vl 0 hk_lpf

.control
set num_threads=1
* results live in the constants plot and start at values no run gives; figures are printed only
* when none is left there
let cpmm = -1
let icp = -1
let rl = -1
let taul = -1
* (compose reads a list of negative values as one sum, so the grids are written offset)
compose dtx values 40 60 70 80 84 88 90 92 94 96 98 100 102 104 106 108 110 112 116 120 130 140 160
let dtv = (dtx - 100) * 1e-12
let ndt = length(dtv)
let i0 = 11
let qv = vector(ndt) * 0 + 1
compose elx values 0 4 8 9.5 10 10.5 12 16 20
let elv = (elx - 10) * 1e-9
let nel = length(elv)
let pv = vector(nel) * 0 - 1
let qe = vector(nel) * 0 + 1
let k = 0
* pump mismatch: vp over vcm - 0.3 .. + 0.3 V with up on, then dn on
dc vdv -0.3 0.3 0.3
let iup = i(vdv)
alterparam upm = 0
alterparam dnm = 1
reset
dc vdv -0.3 0.3 0.3
let idn = -i(vdv)
let icpv = (dc1.iup + idn) / 2
let mm = abs(dc1.iup - idn) / icpv * 100
let const.cpmm = vecmax(mm)
let const.icp = icpv[1]
* the loop filter: Z = R / (1 + j w tau) at 10 MHz
ac lin 1 10meg 10meg
let wt = -imag(v(vl)) / real(v(vl))
let const.rl = real(v(vl)) * (1 + wt * wt) / 1e3
let const.taul = real(wt) / (2 * 3.14159265 * 1e7) * 1e9
* back to both switches off for the transients
alterparam dnm = 0
* phase sweep near zero: the pump's charge from tb - 0.5 ns to tb + 5 ns, trapezoids over the
* transient's own points
let const.k = 0
while const.k < const.ndt
  let dtk = const.dtv[const.k]
  alterparam dt = $&dtk
  reset
  tran 2p 7n 0 10p
  let n = length(time)
  let ia = i(vvp)
  let w = time ge 1.5e-9
  let qk = mean((ia[1,n-1] + ia[0,n-2]) * (time[1,n-1] - time[0,n-2]) * w[1,n-1]) * (n - 1) / 2
  if time[n - 1] > 6.99e-9
    let const.qv[const.k] = qk
  end
  let const.k = const.k + 1
end
* en low: dt over the whole cycle; no pulse on up or dn, no charge
alterparam en_on = 0
alterparam tb = 11n
let const.k = 0
while const.k < const.nel
  let dtk = const.elv[const.k]
  alterparam dt = $&dtk
  reset
  tran 5p 23n 0 20p
  let half = v(vdd)[0] / 2
  let hu = v(up) gt half
  let hd = v(dn) gt half
  let n = length(hu)
  let ru = hu[1,n-1] - hu[0,n-2]
  let rd = hd[1,n-1] - hd[0,n-2]
  let np = mean(ru gt 0) * (n - 1) + mean(rd gt 0) * (n - 1) + hu[0] + hd[0]
  let ia = i(vvp)
  let w = time ge 0.5e-9
  let qk = mean((ia[1,n-1] + ia[0,n-2]) * (time[1,n-1] - time[0,n-2]) * w[1,n-1]) * (n - 1) / 2
  if time[n - 1] > 22.99e-9
    let const.pv[const.k] = np
    let const.qe[const.k] = qk
  end
  let const.k = const.k + 1
end
setplot const
* figures: dead_zone_ps is the largest |dt| of the grid below which, on either side of zero, every
* point's gain (Q(dt) - Q(0)) / (I_cp dt) is under 0.5; Q(0) only moves the lock point. The
* difference-detector PFD's 16 ps ("A Difference Detector PFD for Low Jitter PLL", sections 1 and 3)
* is the comparison.
set done = 0
if cpmm >= 0
 if icp > 10e-6
  if rl > 0
   if taul > 0
    if vecmax(abs(qv)) < 1e-9
     if vecmin(pv) >= 0
      if vecmax(abs(qe)) < 1e-9
       set done = 1
      end
     end
    end
   end
  end
 end
end
if $done = 1
  let q0 = qv[i0]
  let isz = dtv eq 0
  let gain = (qv - q0) / (icp * (dtv + isz * 1e-12)) + isz
  let dzp = 0
  let j = i0 + 1
  while j < ndt
    if gain[j] < 0.5
      let dzp = dtv[j]
      let j = j + 1
    else
      let j = ndt
    end
  end
  let dzn = 0
  let j = i0 - 1
  while j >= 0
    if gain[j] < 0.5
      let dzn = -dtv[j]
      let j = j - 1
    else
      let j = -1
    end
  end
  let dz = dzp * 1e12
  if dzn > dzp
    let dz = dzn * 1e12
  end
  let gmin = gain[0]
  let gmax = gain[0]
  let j = 0
  while j < ndt
    if j <> i0
      if gain[j] < gmin
        let gmin = gain[j]
      end
      if gain[j] > gmax
        let gmax = gain[j]
      end
    end
    let j = j + 1
  end
  let qoff = q0 * 1e15
  let pulses = mean(pv) * nel
  let qelf = vecmax(abs(qe)) * 1e15
  let icpu = icp * 1e6
  echo "dead_zone_ps = $&dz"
  echo "gain_min = $&gmin"
  echo "gain_max = $&gmax"
  echo "q_offset_fc = $&qoff"
  echo "en_low_pulses = $&pulses"
  echo "en_low_charge_fc = $&qelf"
  echo "cp_mismatch_pct = $&cpmm"
  echo "i_cp_ua = $&icpu"
  echo "lpf_r_kohm = $&rl"
  echo "lpf_tau_ns = $&taul"
  let qfc = qv * 1e15
  let dtps = dtv * 1e12
  print dtps qfc gain
else
  echo "pfd bench: a simulation or an expression failed (a result was left at its start value); no figures"
  echo "pfd bench: mismatch $&cpmm pct, I_cp $&icp A, R $&rl kOhm, tau $&taul ns (-1: not written)"
  echo "pfd bench: charges (1: not written) $&qv"
  echo "pfd bench: en-low pulse counts (-1: not written) $&pv"
end
.endc
.end
