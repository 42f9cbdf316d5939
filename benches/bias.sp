haakclk hk_bias bench: output current and its temperature slope, vcm under load, start-up, power, en low
* each ib into the diode of the block that takes it, through a 0 V source that reads it; iload on vcm
* (positive: vcm sources it)
vsup vdd 0 {vdd}
ven enp 0 dc {vdd} pwl(0 0 100n 0 100.1n {vdd} 2u {vdd} 2.0001u 0)
* pat high: the pulse pattern runs and en stays high; pat low: no pulses, en follows ven
vpat pat 0 dc 0
ben en 0 v = v(pat) > 0.5 ? {vdd} : v(enp)
xdut vdd 0 en ib_cp ib_v2i ib_dac ib_vco ib_dcc vcm hk_bias
vmcp ib_cp lcp 0
vmv2 ib_v2i lv2 0
vmda ib_dac lda 0
vmvc ib_vco lvc 0
vmdc ib_dcc ldc 0
* ib_cp into hk_cp itself (its diode is the one above); the pump's supply apart from vsup
vcp vddc 0 {vdd}
xcp vddc 0 lcp up upb dn dnb vp hk_cp
xlpf vp vcm hk_lpf
* pulses: each ends at 10.2 ns + k 20 ns; the short one rises 0.2 ns before, the long one 1.2 ns
va0 a0 0 pulse(0 {vdd} 10n 20p 20p 180p 20n)
va1 a1 0 pulse(0 {vdd} 9n 20p 20p 1180p 20n)
bup up 0 v = v(pat) > 0.5 ? ((time > 0.3u && time < 0.8u) ? v(a1) : v(a0)) : 0
bdn dn 0 v = v(pat) > 0.5 ? ((time > 0.8u && time < 1.3u) ? v(a1) : v(a0)) : 0
bupb upb 0 v = {vdd} - v(up)
bdnb dnb 0 v = {vdd} - v(dn)
xlv2 lv2 lv2 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 m=8
xlda lda lda 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=18 m=341
xlvc lvc lvc 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1
xldc ldc ldc 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1
iload vcm 0 dc 0

* Sparse, not KLU: under KLU the start-up transient diverged at tt -40 and 125 C and ss -40 C
* (doc/notes/bias-klu.md)
.control
set num_threads=1
set fail = 0
* operating point, en high
op
if length(i(vmvc)) = 1
  let ib5 = vector(5)
  let ib5[0] = i(vmcp)
  let ib5[1] = i(vmv2)
  let ib5[2] = i(vmda)
  let ib5[3] = i(vmvc)
  let ib5[4] = i(vmdc)
  let ibv = 1e6*i(vmvc)
  let spread = 100*(vecmax(ib5) - vecmin(ib5))/mean(ib5)
  let pmw = -1e3*i(vsup)*v(vdd)
  let vq = 1e3*(v(vcm) - v(vdd)/2)
  let vh = v(vdd)/2
  set ibvs = $&ibv
  set spreads = $&spread
  set pmws = $&pmw
  set vqs = $&vq
  set vhs = $&vh
  let vdv = v(vdd)
  set vds = $&vdv
else
  set fail = 1
end
* vcm under load
dc iload -100u 100u 5u
if length(v(vcm)) = 41
  let err = vecmax(abs(v(vcm) - $vhs))*1e3
  set errs = $&err
else
  set fail = 1
end
* start-up and power-down: en rises at 0.1 us and falls at 2 us
tran 1n 3u 0 1n
if length(time) > 100
  let ion = 0
  meas tran ion find i(vmvc) at=1.9u
  if ion > 1u
    let dev = (abs(i(vmvc)/ion - 1) gt 0.01)*(time gt 0.1u)*(time lt 1.9u)
    let tsu = 1e6*(vecmax(dev*time) - 0.1u)
    let dwn = (i(vmvc) gt 0.01*ion)*(time gt 2u)
    let tdn = 1e6*(vecmax(dwn*time) - 2u)
    set tsus = $&tsu
    set tdns = $&tdn
  else
    set fail = 1
  end
else
  set fail = 1
end
* en low
alter ven dc = 0
op
if length(i(vsup)) = 1
  let ienl = -1e6*i(vsup)
  set ienls = $&ienl
else
  set fail = 1
end
alter ven dc = $vds
* pump pulses into vcm: both 200 ps, then up 1.2 ns, dn 1.2 ns, both 200 ps
alter vpat dc = 1
option reltol=1e-4
tran 10p 1.6u 0 50p
option reltol=1e-3
if length(time) > 1000
  meas tran vrest avg v(vcm) from=0.2u to=0.3u
  meas tran irest avg i(vmvc) from=0.2u to=0.3u
  let dvp = 1e3*vecmax(abs(v(vcm) - vrest)*(time ge 0.3u))
  set vpuls = $&dvp
  let wret = 0
  let wib = 0
  let k = 0
  while k < 65
    let t1 = 0.3u + k*20n
    let t2 = t1 + 20n
    let te = t1 + 28.5n
    meas tran ak avg i(vmvc) from=$&t1 to=$&t2
    let dib = abs(ak/irest - 1)*1e6
    if dib > wib
      let wib = dib
    end
    if k < 64
      meas tran vk find v(vcm) at=$&te
      let dr = 1e3*abs(vk - vrest)
      if dr > wret
        let wret = dr
      end
    end
    let k = k + 1
  end
  set vrets = $&wret
  set ibps = $&wib
else
  set fail = 1
end
alter vpat dc = 0
* temperature slope, last (it sweeps the circuit's temperature)
dc temp -40 125 5
if length(i(vmvc)) = 34
  let it = i(vmvc)
  let tc = 1e6*(it[33] - it[0])/it[13]/165
  let im40 = 1e6*it[0]
  let i125 = 1e6*it[33]
  set tcs = $&tc
  set im40s = $&im40
  set i125s = $&i125
else
  set fail = 1
end
if $fail = 0
  echo ib_vco_ua = $ibvs
  echo ib_spread_pct = $spreads
  echo ib_tc_ppm_k = $tcs
  echo ib_m40_ua = $im40s
  echo ib_125_ua = $i125s
  echo vcm_q_mv = $vqs
  echo vcm_err_mv = $errs
  echo p_bias_mw = $pmws
  echo startup_us = $tsus
  echo stop_us = $tdns
  echo en_low_ua = $ienls
  echo vcm_pulse_mv = $vpuls
  echo vcm_ret_mv = $vrets
  echo ib_pulse_ppm = $ibps
else
  echo bias bench: FAILED: an analysis did not run or a measure failed
end
.endc
.end
