haakclk dcd bench: duty detector decision against the duty of an ideal 800 MHz clkout
.param duty=50
vsup vdd 0 {vdd}
vck clkout 0 pulse(0 {vdd} 0 20p 20p {duty/100*1.25n-20p} 1.25n)
vclk clk 0 pulse(0 {vdd} 10n 50p 50p 9.95n 20n)
xdcd vdd 0 clkout clk cmp hk_dcd
ccmp cmp 0 10f
* the RC nodes start at vdd/2 and settle in ~60 ns
.ic v(xdcd.a1)={vdd/2} v(xdcd.avg)={vdd/2} v(xdcd.r1)={vdd/2} v(xdcd.vref)={vdd/2}

.options klu
.control
set num_threads=1
set ok = 1
* the four duties of the row; cmp after clk's 110 ns and 130 ns edges must agree
foreach dv 49 49.5 50.5 51
  alterparam duty=$dv
  reset
  tran 5p 150n 0 10p
  meas tran ca find v(cmp) at=129n
  meas tran cb find v(cmp) at=149n
  meas tran vdv find v(vdd) at=1n
  let da = ca gt vdv/2
  let db = cb gt vdv/2
  if da ne db
    set ok = 0
  end
  set c$dv = $&db
end
if $c49 ne 0
  set ok = 0
end
if $c49.5 ne 0
  set ok = 0
end
if $c50.5 ne 1
  set ok = 0
end
if $c51 ne 1
  set ok = 0
end
* bisection of the bracket where cmp flips, on the 130 ns decision only
let lo = 49.5
let hi = 50.5
if $c49.5 eq 1
  let lo = 49
  let hi = 49.5
end
if $c50.5 eq 0
  let lo = 50.5
  let hi = 51
end
set los = $&lo
set his = $&hi
foreach it 1 2 3 4 5 6
  let mid = ($los + $his)/2
  set mids = $&mid
  alterparam duty=$mids
  reset
  tran 5p 150n 0 10p
  meas tran cb find v(cmp) at=149n
  meas tran vdv find v(vdd) at=1n
  let db = cb gt vdv/2
  if db eq 1
    set his = $mids
  else
    set los = $mids
  end
end
let err = ($los + $his)/2 - 50
echo dcd_cmp_49 = $c49
echo dcd_cmp_49p5 = $c49.5
echo dcd_cmp_50p5 = $c50.5
echo dcd_cmp_51 = $c51
echo dcd_error_pct = $&err
echo dcd_consistent = $ok
.endc
.end
