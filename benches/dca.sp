haakclk dca bench (R6): duty adjuster code range, step and monotonicity; duty at code 128
vsup vdd 0 {vdd}
* ideal complementary clocks, 50 % duty
vp ckp 0 pulse(0 {vdd} 0.2n 30p 30p 0.97n 2n)
vn ckn 0 pulse({vdd} 0 0.2n 30p 30p 0.97n 2n)
* code counter from 62: slot j (code 62 + j) starts at 4 + 6j ns, its code is set at 4 + 6j + 1.6 ns,
* and H is read on the slot's third period, when the slow nodes have settled from the change
* (doc/notes/dca-bench-code-timing.md)
vd0 d0 0 pulse(0 {vdd} 11.6n 20p 20p 5.98n 12n)
vd1 d1 0 pulse({vdd} 0 17.6n 20p 20p 11.98n 24n)
vd2 d2 0 pulse({vdd} 0 17.6n 20p 20p 23.98n 48n)
vd3 d3 0 pulse({vdd} 0 17.6n 20p 20p 47.98n 96n)
vd4 d4 0 pulse({vdd} 0 17.6n 20p 20p 95.98n 192n)
vd5 d5 0 pulse({vdd} 0 17.6n 20p 20p 191.98n 384n)
vd6 d6 0 pulse(0 {vdd} 17.6n 20p 20p 383.98n 768n)
vd7 d7 0 pulse(0 {vdd} 401.6n 20p 20p 767.98n 1536n)
xdca vdd 0 ckp ckn d0 d1 d2 d3 d4 d5 d6 d7 ck hk_dca
xbuf vdd 0 ck out hk_outbuf
cload out 0 250f

.options klu
.control
set num_threads=1
op
let vdv = v(vdd)
set vd = $&vdv
let vhv = v(vdd)/2
set vh = $&vhv
destroy all
* the counting sweep at 500 MHz, codes 62 to 193
tran 2p 800n 0 10p
let nsw = 132
let hs = vector(132)
let j = 0
while j < nsw
  let ta = 8.2e-9 + 6e-9*j
  set tas = $&ta
  meas tran trs when v(out)=$vh rise=1 from=$tas
  set trv = $&trs
  meas tran tfs when v(out)=$vh fall=1 from=$trv
  let hs[j] = 1e12*(tfs - trs)
  let j = j + 1
end
let steps = hs[1,131] - hs[0,130]
let h128 = hs[66]
set h128s = $&h128
let smax = vecmax(steps)
let smin = vecmin(steps)
set smaxs = $&smax
set smins = $&smin
* the ends of the range, static codes (each transient is a new plot: results kept in variables)
* code 0
alter @vd0[pulse] = [ 0 0 0 20p 20p 1n 2n ]
alter @vd1[pulse] = [ 0 0 0 20p 20p 1n 2n ]
alter @vd2[pulse] = [ 0 0 0 20p 20p 1n 2n ]
alter @vd3[pulse] = [ 0 0 0 20p 20p 1n 2n ]
alter @vd4[pulse] = [ 0 0 0 20p 20p 1n 2n ]
alter @vd5[pulse] = [ 0 0 0 20p 20p 1n 2n ]
alter @vd6[pulse] = [ 0 0 0 20p 20p 1n 2n ]
alter @vd7[pulse] = [ 0 0 0 20p 20p 1n 2n ]
tran 2p 12.2n 0 10p
meas tran tre when v(out)=$vh rise=1 from=8.2n
set trev = $&tre
meas tran tfe when v(out)=$vh fall=1 from=$trev
let hx = 1e12*(tfe - tre)
set h0s = $&hx
* code 1
alter @vd0[pulse] = [ $vd $vd 0 20p 20p 1n 2n ]
alter @vd1[pulse] = [ 0 0 0 20p 20p 1n 2n ]
alter @vd2[pulse] = [ 0 0 0 20p 20p 1n 2n ]
alter @vd3[pulse] = [ 0 0 0 20p 20p 1n 2n ]
alter @vd4[pulse] = [ 0 0 0 20p 20p 1n 2n ]
alter @vd5[pulse] = [ 0 0 0 20p 20p 1n 2n ]
alter @vd6[pulse] = [ 0 0 0 20p 20p 1n 2n ]
alter @vd7[pulse] = [ 0 0 0 20p 20p 1n 2n ]
tran 2p 12.2n 0 10p
meas tran tre when v(out)=$vh rise=1 from=8.2n
set trev = $&tre
meas tran tfe when v(out)=$vh fall=1 from=$trev
let hx = 1e12*(tfe - tre)
set h1s = $&hx
* code 254
alter @vd0[pulse] = [ 0 0 0 20p 20p 1n 2n ]
alter @vd1[pulse] = [ $vd $vd 0 20p 20p 1n 2n ]
alter @vd2[pulse] = [ $vd $vd 0 20p 20p 1n 2n ]
alter @vd3[pulse] = [ $vd $vd 0 20p 20p 1n 2n ]
alter @vd4[pulse] = [ $vd $vd 0 20p 20p 1n 2n ]
alter @vd5[pulse] = [ $vd $vd 0 20p 20p 1n 2n ]
alter @vd6[pulse] = [ $vd $vd 0 20p 20p 1n 2n ]
alter @vd7[pulse] = [ $vd $vd 0 20p 20p 1n 2n ]
tran 2p 12.2n 0 10p
meas tran tre when v(out)=$vh rise=1 from=8.2n
set trev = $&tre
meas tran tfe when v(out)=$vh fall=1 from=$trev
let hx = 1e12*(tfe - tre)
set h254s = $&hx
* code 255
alter @vd0[pulse] = [ $vd $vd 0 20p 20p 1n 2n ]
alter @vd1[pulse] = [ $vd $vd 0 20p 20p 1n 2n ]
alter @vd2[pulse] = [ $vd $vd 0 20p 20p 1n 2n ]
alter @vd3[pulse] = [ $vd $vd 0 20p 20p 1n 2n ]
alter @vd4[pulse] = [ $vd $vd 0 20p 20p 1n 2n ]
alter @vd5[pulse] = [ $vd $vd 0 20p 20p 1n 2n ]
alter @vd6[pulse] = [ $vd $vd 0 20p 20p 1n 2n ]
alter @vd7[pulse] = [ $vd $vd 0 20p 20p 1n 2n ]
tran 2p 12.2n 0 10p
meas tran tre when v(out)=$vh rise=1 from=8.2n
set trev = $&tre
meas tran tfe when v(out)=$vh fall=1 from=$trev
let hx = 1e12*(tfe - tre)
set h255s = $&hx
let lo = $h128s - $h0s
let hi = $h255s - $h128s
let s01 = $h1s - $h0s
let s254 = $h255s - $h254s
let stepmax = $smaxs
if s01 > stepmax
  let stepmax = s01
end
if s254 > stepmax
  let stepmax = s254
end
let stepmin = $smins
if s01 < stepmin
  let stepmin = s01
end
if s254 < stepmin
  let stepmin = s254
end
let mono = stepmin gt 0
set los = $&lo
set his = $&hi
set stepmaxs = $&stepmax
set stepmins = $&stepmin
set s01s = $&s01
set s254s = $&s254
set monos = $&mono
* 800 MHz at code 128
alter @vd0[pulse] = [ 0 0 0 20p 20p 1n 2n ]
alter @vd1[pulse] = [ 0 0 0 20p 20p 1n 2n ]
alter @vd2[pulse] = [ 0 0 0 20p 20p 1n 2n ]
alter @vd3[pulse] = [ 0 0 0 20p 20p 1n 2n ]
alter @vd4[pulse] = [ 0 0 0 20p 20p 1n 2n ]
alter @vd5[pulse] = [ 0 0 0 20p 20p 1n 2n ]
alter @vd6[pulse] = [ 0 0 0 20p 20p 1n 2n ]
alter @vd7[pulse] = [ $vd $vd 0 20p 20p 1n 2n ]
alter @vp[pulse] = [ 0 $vd 0.2n 30p 30p 0.595n 1.25n ]
alter @vn[pulse] = [ $vd 0 0.2n 30p 30p 0.595n 1.25n ]
tran 2p 16.2n 0 10p
meas tran r8 when v(out)=$vh rise=1 from=10.2n
set r8v = $&r8
meas tran f8 when v(out)=$vh fall=1 from=$r8v
meas tran r9 when v(out)=$vh rise=1 from=11.45n
set r9v = $&r9
meas tran f9 when v(out)=$vh fall=1 from=$r9v
meas tran r10 when v(out)=$vh rise=1 from=12.7n
let duty = 100*((f8 - r8) + (f9 - r9))/2/1.25e-9
let per8 = 1e12*(r10 - r9)
echo dca_range_lo_ps = $los
echo dca_range_hi_ps = $his
echo dca_step_ps = $stepmaxs
echo dca_step_min_ps = $stepmins
echo dca_step_sweep_ps = $smaxs
echo dca_step_01_ps = $s01s
echo dca_step_254_ps = $s254s
echo dca_monotonic = $monos
echo dca_h128_ps = $h128s
echo duty_at_128_pct = $&duty
echo dca_period_800_ps = $&per8
.endc
.end
