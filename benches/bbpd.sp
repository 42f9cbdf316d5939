haakclk hk_bbpd bench: fb's edge swept across ref's rising edge by a vernier; aperture offset and resolve time
* fb is a square wave of half period tref + dx: one edge in every ref cycle, rising and falling in
* turn, walking from x0 by dx a cycle; x0 = -100 ps keeps the aperture inside the sweep at every corner
.param tref=5n dx=1p x0=-100p ncyc=160 tr0=2n
.csparam tref=tref
.csparam dx=dx
.csparam ncyc=ncyc
vsup vdd 0 {vdd}
* vcm from hk_bias's buffer, its output resistance stood in for by 500 ohm
vcm0 vcm0 0 {vdd/2}
rcm vcm0 vcm 500
* sines squared by four inverters each: square pulses of period tref + dx stopped ngspice at 277 ns
* with 'timestep too small' (doc/notes/bbpd-bench-breakpoints.md)
vrefi refi 0 sin({vdd/2} 2 {1/tref} 0 0 {-360*tr0/tref})
vfbi fbi 0 sin({vdd/2} 2 {0.5/(tref+dx)} 0 0 {-180*(tr0+x0)/(tref+dx)})
xr1n refa refi 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xr1p refa refi vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xr2n refb refa 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xr2p refb refa vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xr3n refc refb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xr3p refc refb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xr4n ref refc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15
xr4p ref refc vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
xf1n fba fbi 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xf1p fba fbi vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xf2n fbb fba 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xf2p fbb fba vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xf3n fbc fbb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xf3p fbc fbb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xf4n fb fbc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15
xf4p fb fbc vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
* other loads on the pins
cref ref 0 10f
cfb fb 0 10f
cearly early 0 10f
xdut vdd 0 ref fb vcm early hk_bbpd
.options klu
.control
set num_threads=1
* tstop = tr0 + (ncyc + 1)*tref: one spare cycle, so that every measure below finds its crossing
tran 1p 807n 0 5p
let vd = v(vdd)[0]
let vh = vd/2
set vhs = $&vh
let n = ncyc
let xs = vector(n)*0
let dec = vector(n)*0
let res = vector(n)*0
let k = 0
while k < n
  let kk = k + 1
  set kks = $&kk
  meas tran trk when v(ref)=$vhs rise=$kks
  meas tran tfk when v(fb)=$vhs cross=$kks
  let tend = trk + tref - 0.2n
  set tends = $&tend
  meas tran fin find v(early) at=$tends
  let xs[k] = tfk - trk
  let dec[k] = fin gt vh
  let bad = (abs(v(early) - fin) gt 0.1*vd)*(time gt trk)*(time lt tend)
  let tl = vecmax(bad*time)
  if tl > 0
    let res[k] = tl - trk
  end
  let k = k + 1
end
* rising fb edges are the even cycles, falling the odd
let nr = floor((n + 1)/2)
let xr = vector(nr)*0
let dr = vector(nr)*0
let xf = vector(n - nr)*0
let df = vector(n - nr)*0
let k = 0
while k < n
  let j = floor(k/2)
  if k % 2 = 0
    let xr[j] = xs[k]
    let dr[j] = dec[k]
  else
    let xf[j] = xs[k]
    let df[j] = dec[k]
  end
  let k = k + 1
end
* flip of the rising-edge decisions: midway between the last early = 1 and the first early = 0
let last1 = -1
let first0 = -1
let flips = 0
let j = 0
while j < nr
  if dr[j] > 0.5
    let last1 = j
  end
  if dr[j] < 0.5
    if first0 < 0
      let first0 = j
    end
  end
  if j > 0
    if dr[j] <> dr[j-1]
      let flips = flips + 1
    end
  end
  let j = j + 1
end
let resw = 1e9*vecmax(res)
if last1 >= 0
  if first0 >= 0
    let ap = 1e12*(xr[last1] + xr[first0])/2
    let apabs = abs(ap)
    echo bbpd_aperture_ps = $&ap
    echo bbpd_offset_ps = $&apabs
  end
end
echo bbpd_resolve_ns = $&resw
echo bbpd_flips = $&flips
.endc
.end
