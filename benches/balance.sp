haakclk balance deck: the PFD and pump's balance against the BBPD's zero, for given edges on ref and fb
* wired as spice/hk_afe.spice wires them, to an ideal vcm; dt is fb minus ref at the pins, and the
* edges are the loop's: ref 20 ps (its ideal source), fb 100 ps (hk_pcount's)
.param dt=0 trr=20p trf=100p
vsup vdd 0 {vdd}
iib vdd ib 20u
vvcm vcm 0 {vdd/2}
ven en 0 pulse(0 {vdd} 0.5n 50p 50p 1 2)
vref ref 0 pulse(0 {vdd} {2n-trr/2} {trr} {trr} {10n-trr} 20n)
vfb fb 0 pulse(0 {vdd} {2n+dt-trf/2} {trf} {trf} {10n-trf} 20n)
xrbuf vdd 0 ref refd hk_inbuf
xfbuf vdd 0 fb fbd hk_inbuf
xpfd vdd 0 en refd fbd up upb dn dnb hk_pfd
xcp vdd 0 ib up upb dn dnb vpc hk_cp
vicp vpc vp 0
xlpf vp vcm hk_lpf
xbbpd vdd 0 refd fbd vcm early hk_bbpd
.options method=trap reltol=1e-4 vntol=1e-5 abstol=1e-10 bypass=0 klu

.control
set num_threads=1
* results live in the constants plot and start at values no run gives; figures are printed only
* when every one was written from a transient that reached its stop
let qa = 1
let qb = -1
let lo = -60e-12
let hi = 30e-12
let ok = 0
let vh = -1
let k = 0
let mid = 0
* the pump's charge a cycle over three cycles after four, at two dt where it is straight
alterparam dt = -40e-12
reset
tran 5p 142n 0 10p
meas tran q integ i(vicp) from=81.5n to=141.5n
if time[length(time) - 1] > 141.9e-9
  let const.qa = q/3
  let const.vh = v(vdd)[0]/2
end
alterparam dt = 10e-12
reset
tran 5p 142n 0 10p
meas tran q integ i(vicp) from=81.5n to=141.5n
if time[length(time) - 1] > 141.9e-9
  let const.qb = q/3
end
* bisection of the BBPD's flip; a result at either end of the range means no flip inside it
let const.k = 0
while const.k < 8
  let const.mid = (const.lo + const.hi)/2
  set mids = $&const.mid
  alterparam dt = $mids
  reset
  tran 5p 142n 0 10p
  meas tran e1 find v(early) at=131n
  if time[length(time) - 1] > 141.9e-9
    if e1 > const.vh
      let const.lo = const.mid
    else
      let const.hi = const.mid
    end
    let const.ok = const.ok + 1
  end
  let const.k = const.k + 1
end
setplot const
if qa < 0 & qb > 0 & vh > 0 & ok = 8 & lo > -59.9e-12 & hi < 29.9e-12
  let bal = 1e12*(-40e-12 + 50e-12*(-qa)/(qb - qa))
  let zero = 1e12*(lo + hi)/2
  let gap = zero - bal
  echo pump_balance_ps = $&bal
  echo bbpd_zero_ps = $&zero
  echo balance_gap_ps = $&gap
else
  echo balance: a run failed or no flip in -60 to +30 ps
end
.endc
.end
