.model hkm_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model hkm_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=5p t_fall=5p)
.model hkm_one d_pullup(load=0)
.model hkm_dff d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p ic=0)
.model hkm_and d_and(rise_delay=10p fall_delay=10p)
.model hkm_or d_or(rise_delay=10p fall_delay=10p)
.model hkm_inv d_inverter(rise_delay=10p fall_delay=10p)
.model hkm_rst d_buffer(rise_delay={trst} fall_delay=10p)
* the aperture as a skew: fb is sampled ap after ref's edge (ap > 0 delays ref's clock, else fb)
.model hkm_apr d_buffer(rise_delay={10p + max(ap, 0)} fall_delay={10p + max(ap, 0)})
.model hkm_apf d_buffer(rise_delay={10p + max(-ap, 0)} fall_delay={10p + max(-ap, 0)})
.model hkm_fdiv d_fdiv(div_factor={ndiv} high_cycles={floor(ndiv/2)} i_count=0 rise_delay=100p fall_delay=100p)

* reference and divider edges into the digital domain
.subckt hkm_edges ref ck en refd fbd end
aref [ref ck en] [refd ckd end] hkm_adc
adiv ckd fbd hkm_fdiv
.ends hkm_edges

* tri-state PFD: D = 1 flip-flops, reset through AND and the measured reset delay; en low holds reset
.subckt hkm_pfd refd fbd end up dn
aone one hkm_one
aup one refd null rst dup null hkm_dff
adn one fbd null rst ddn null hkm_dff
aand [dup ddn] both hkm_and
adly both bothd hkm_rst
aenb end enb hkm_inv
aor [bothd enb] rst hkm_or
aout [dup ddn] [up dn] hkm_dac
.ends hkm_pfd

* charge pump: the measured charge against phase, as an up and a down current
.subckt hkm_cp up dn vp
bcp 0 vp i = iup*v(up)/vdd - idn*v(dn)/vdd
.ends hkm_cp

* R || C2 to vcm
.subckt hkm_lpf vp vcm
r1 vp vcm {rlpf}
c1 vp vcm {c2}
.ends hkm_lpf

* V-to-I: the currents out of ca and cb against vp - vcm, cubic fits of the DC sweep. The mixing
* nodes' currents are carried as voltages in uA.
.subckt hkm_v2i vp vcm iap ibp
ba iap 0 v = ia0 + ga1*(v(vp)-v(vcm)) + ga2*pwr(v(vp)-v(vcm),2) + ga3*pwr(v(vp)-v(vcm),3)
bb ibp 0 v = ib0 + gb1*(v(vp)-v(vcm)) + gb2*pwr(v(vp)-v(vcm),2) + gb3*pwr(v(vp)-v(vcm),3)
.ends hkm_v2i

* integral DAC: D from the cells, the currents out of ca and cb (uA) as the VCO runs measured them
.subckt hkm_idac t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 b0 b1 b2 b3 b4 b5 iad ibd code
bcode cr 0 v = 64*((v(t0)>vdd/2)+(v(t1)>vdd/2)+(v(t2)>vdd/2)+(v(t3)>vdd/2)+(v(t4)>vdd/2)
+ +(v(t5)>vdd/2)+(v(t6)>vdd/2)+(v(t7)>vdd/2)+(v(t8)>vdd/2)+(v(t9)>vdd/2)+(v(t10)>vdd/2)
+ +(v(t11)>vdd/2)+(v(t12)>vdd/2)+(v(t13)>vdd/2)+(v(t14)>vdd/2))
+ + (v(b0)>vdd/2) + 2*(v(b1)>vdd/2) + 4*(v(b2)>vdd/2) + 8*(v(b3)>vdd/2) + 16*(v(b4)>vdd/2) + 32*(v(b5)>vdd/2)
* the cells' settling, 0.2 ns
rc cr code 1k
cc code 0 0.2p
ba iad 0 v = da0 + da1*v(code)
bb ibd 0 v = db0 + db1*v(code)
.ends hkm_idac

* the same DAC from the code in binary (c9 the MSB), as the Verilator build spells it from the cells
.subckt hkm_idacc c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 iad ibd code
bcode cr 0 v = 512*(v(c9)>vdd/2) + 256*(v(c8)>vdd/2) + 128*(v(c7)>vdd/2) + 64*(v(c6)>vdd/2)
+ + 32*(v(c5)>vdd/2) + 16*(v(c4)>vdd/2) + 8*(v(c3)>vdd/2) + 4*(v(c2)>vdd/2) + 2*(v(c1)>vdd/2) + (v(c0)>vdd/2)
rc cr code 1k
cc code 0 0.2p
ba iad 0 v = da0 + da1*v(code)
bb ibd 0 v = db0 + db1*v(code)
.ends hkm_idacc

* bang-bang detector: fb sampled at ref's rising edge, the aperture as a skew; early = 1 when fb led
.subckt hkm_bbpd refd fbd early
ar refd refs hkm_apr
af fbd fbs hkm_apf
aff fbs refs null null de null hkm_dff
aout [de] [early] hkm_dac
.ends hkm_bbpd

* VCO: C = I(ca)/(I(ca) + I(cb)) from the V2I and DAC currents; the stage bias through the VCO's
* filter (tauf; the bypass, closed by byp, shortens it 1000x) from bias_en; fm, tk to the oscillator
.subckt hkm_vco iap ibp iad ibd band0 band1 band2 band3 bias_en byp fm tk ck
bc c 0 v = (v(iap)+v(iad))/(v(iap)+v(iad)+v(ibp)+v(ibd))
bb bnd 0 v = (v(band0)>vdd/2) + 2*(v(band1)>vdd/2) + 4*(v(band2)>vdd/2) + 8*(v(band3)>vdd/2)
bs src 0 v = v(bias_en)/vdd
rf src bias 1meg
cf bias 0 {tauf/1meg}
bbyp src bias i = (v(src)-v(bias))/1k*(v(byp)>vdd/2)
nosc ck ckn fo c bnd bias fm tk hkosc
.ends hkm_vco
