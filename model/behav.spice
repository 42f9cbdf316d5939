.model hkb_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model hkb_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p)
.model hkb_dff d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p ic=0)
.model hkb_and d_and(rise_delay=10p fall_delay=10p)
.model hkb_nand d_nand(rise_delay=10p fall_delay=10p)
.model hkb_inv d_inverter(rise_delay=10p fall_delay=10p)
.model hkb_dly d_buffer(rise_delay=150p fall_delay=10p)
.model hkb_one d_pullup(load=0)

* bias: ideal 20 uA into each receiver, vcm = vdd/2 (the buffer's function)
.subckt hkb_bias vdd vss en ib_cp ib_v2i ib_dac ib_vco ib_dcc vcm
icp vdd ib_cp 20u
iv2i vdd ib_v2i 20u
idac vdd ib_dac 20u
ivco vdd ib_vco 20u
idcc vdd ib_dcc 20u
evcm vcm vss vdd vss 0.5
.ends hkb_bias

* tri-state PFD: two D flip-flops with D = 1, reset through AND and a 150 ps delay; en low holds reset
.subckt hkb_pfd vdd vss en ref fb up upb dn dnb
aref [ref fb en] [dref dfb den] hkb_adc
aone one hkb_one
aup one dref null drst dup dupb hkb_dff
adn one dfb null drst ddn ddnb hkb_dff
aand [dup ddn] both hkb_and
adly both bothd hkb_dly
aen den denb hkb_inv
aor [bothd_n denb_n] drst hkb_nand
ainv1 bothd bothd_n hkb_inv
ainv2 denb denb_n hkb_inv
aout [dup dupb ddn ddnb] [up upb dn dnb] hkb_dac
.ends hkb_pfd

* charge pump: I_cp = 80 uA into vp while up, out of vp while dn
.subckt hkb_cp vdd vss ib up upb dn dnb vp
rib ib vss 30k
* byp (the bias filter's bypass) has no effect here: the behavioural ring has no filter
rbyp byp vss 1g
bcp vss vp i = 80u*(0.5+0.5*tanh(20*(v(up)-v(vdd)/2))) - 80u*(0.5+0.5*tanh(20*(v(dn)-v(vdd)/2)))
.ends hkb_cp

* loop filter: R || C2 to vcm (ideal elements)
.subckt hkb_lpf vp vcm
r1 vp vcm 5k
c1 vp vcm 1p
.ends hkb_lpf

* V-to-I: pulls 12 uA out of each of ca and cb, and 30 uA/V more out of ca for vp above vcm (tail 24 uA)
.subckt hkb_v2i vdd vss ib vp vcm ca cb byp
rib ib vss 30k
* byp (the reference filter's bypass) has no effect here: the behavioural block has no filter
rbyp byp vss 1g
ba ca vss i = 12u + 12u*tanh(2.5*(v(vp)-v(vcm)))
bb cb vss i = 12u - 12u*tanh(2.5*(v(vp)-v(vcm)))
.ends hkb_v2i

* integral DAC: 8 uA fixed and D/1023 of 60 uA out of ca, the rest out of cb
.subckt hkb_dac vdd vss ib t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 b0 b1 b2 b3 b4 b5 ca cb byp
rib ib vss 30k
* byp (the reference filter's bypass) has no effect here: the behavioural block has no filter
rbyp byp vss 1g
bcode code vss v = 64*((v(t0)>v(vdd)/2)+(v(t1)>v(vdd)/2)+(v(t2)>v(vdd)/2)+(v(t3)>v(vdd)/2)+(v(t4)>v(vdd)/2)
+ +(v(t5)>v(vdd)/2)+(v(t6)>v(vdd)/2)+(v(t7)>v(vdd)/2)+(v(t8)>v(vdd)/2)+(v(t9)>v(vdd)/2)+(v(t10)>v(vdd)/2)
+ +(v(t11)>v(vdd)/2)+(v(t12)>v(vdd)/2)+(v(t13)>v(vdd)/2)+(v(t14)>v(vdd)/2))
+ + (v(b0)>v(vdd)/2) + 2*(v(b1)>v(vdd)/2) + 4*(v(b2)>v(vdd)/2) + 8*(v(b3)>v(vdd)/2) + 16*(v(b4)>v(vdd)/2) + 32*(v(b5)>v(vdd)/2)
rcode code vss 1meg
ccode code vss 10f
ba ca vss i = 8u + 60u*v(code)/1023
bb cb vss i = 8u + 60u*(1023-v(code))/1023
.ends hkb_dac

* VCO: f = g(C)/(3 td), g(C) = (pi/2 + atan(C/(1-C)))/(2 pi), C = I(ca)/(I(ca)+I(cb)); the band
* scales td by vco_step per band around band 8. A bounded quadrature oscillator (two integrators with
* amplitude control) makes the phase; comparators on it give ckp, ckn and ck.
.subckt hkb_vco_core vdd vss ib ca cb band0 band1 band2 band3 ckp ckn ck byp
rib ib vss 30k
* byp (the bias filter's bypass) has no effect here: the behavioural ring has no filter
rbyp byp vss 1g
* hold ca and cb at vdd - 0.75 V, as the core's PMOS diodes do, and read the currents drawn
vca vdd cah 0
vcb vdd cbh 0
eca cah ca vss vss 0
ecb cbh cb vss vss 0
rca ca vss 1g
rcb cb vss 1g
bcx cx vss v = min(max(i(vca)/(i(vca)+i(vcb)+1e-9), 1e-3), 0.999)
bband bnd vss v = (v(band0)>v(vdd)/2) + 2*(v(band1)>v(vdd)/2) + 4*(v(band2)>v(vdd)/2) + 8*(v(band3)>v(vdd)/2)
bw w vss v = 2*3.14159265*(1.5707963 + atan(v(cx)/(1-v(cx))))/(2*3.14159265)/(3*{vco_td8}*pow({vco_step}, 8-v(bnd)))*1e-9
* x, y in volts; w in rad/ns
cx x vss 1p
cy y vss 1p
rx x vss 1g
ry y vss 1g
bx vss x i = 1p*1e9*(-v(w)*v(y) + 0.2*v(w)*(1 - v(x)*v(x) - v(y)*v(y))*v(x))
by vss y i = 1p*1e9*( v(w)*v(x) + 0.2*v(w)*(1 - v(x)*v(x) - v(y)*v(y))*v(y))
* a kick starts it from the (unstable) rest at x = y = 0 (.ic inside a subcircuit crashed ngspice 45)
ikick vss x pwl(0 0 10p 10m 20p 0)
bp ckp vss v = v(vdd)*(0.5 + 0.5*tanh(30*v(x)))
bn ckn vss v = v(vdd)*(0.5 - 0.5*tanh(30*v(x)))
bk ck vss v = v(vdd)*(0.5 + 0.5*tanh(30*v(x)))
.ends hkb_vco_core

* divider: the prescaler and swallow counter reduce to wires here; hk_pcount's function, fb = ck / ndiv
.subckt hkb_presc vdd vss ck mc q
rq ck q 1
.ends hkb_presc
.subckt hkb_scount vdd vss q ld s mc
rmc mc vss 1k
.ends hkb_scount
.model hkb_fdiv d_fdiv(div_factor={ndiv} high_cycles={floor(ndiv/2)} i_count=0 rise_delay=20p fall_delay=20p)
.subckt hkb_pcount vdd vss q p0 p1 ld fb
aq [q] [dq] hkb_adc
adiv dq dfb hkb_fdiv
aout [dfb] [fb] hkb_dac
rld ld vss 1k
.ends hkb_pcount

* bang-bang detector: fb sampled at ref's rising edge; early = 1 when fb was already high
.subckt hkb_bbpd vdd vss ref fb vcm early
ain [ref fb] [dref dfb] hkb_adc
aff dfb dref null null dearly null hkb_dff
aout [dearly] [early] hkb_dac
.ends hkb_bbpd

* output path: ideal buffers through the adjuster and the output buffer (no load on the VCO's taps);
* the detector reads nothing
.subckt hkb_dca vdd vss ckp ckn d0 d1 d2 d3 d4 d5 d6 d7 ck
ek ck vss ckp vss 1
.ends hkb_dca
.subckt hkb_outbuf vdd vss in out
eo out vss in vss 1
.ends hkb_outbuf
.subckt hkb_dcd vdd vss clkout clk cmp
rc cmp vss 1k
.ends hkb_dcd
