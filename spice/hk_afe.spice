.subckt hk_afe vdd vss ref bias_en prop_en band0 band1 band2 band3
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 b0 b1 b2 b3 b4 b5
+ p0 p1 s d0 d1 d2 d3 d4 d5 d6 d7 dcd_clk fb early cmp clkout vp vcm ckv vco_byp
* the leaves wired as in architecture section 1; the loop decks include it, it is never a listed cell
* bias; ib_dcc is spare until the duty detector takes a bias
xbias vdd vss bias_en ib_cp ib_v2i ib_dac ib_vco ib_dcc vcm hk_bias
* ref and fb through alike buffers, each loaded by the PFD's and the BBPD's inverters
xrbuf vdd vss ref refd hk_inbuf
xfbuf vdd vss fb fbd hk_inbuf
* proportional path
xpfd vdd vss prop_en refd fbd up upb dn dnb hk_pfd
xcp vdd vss ib_cp up upb dn dnb vp hk_cp
xlpf vp vcm hk_lpf
xv2i vdd vss ib_v2i vp vcm ca cb vco_byp hk_v2i
* integral path, through the logic
xbbpd vdd vss refd fbd vcm early hk_bbpd
xdac vdd vss ib_dac t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 b0 b1 b2 b3 b4 b5 ca cb vco_byp hk_dac
* vco
xvco vdd vss ib_vco ca cb band0 band1 band2 band3 ckp ckn ckv vco_byp hk_vco_core
* divider: N = 2 (5 + p) + s
xpresc vdd vss ckv mc q hk_presc
xscount vdd vss q ld s mc hk_scount
xpcount vdd vss q p0 p1 ld fb hk_pcount
* output
xdca vdd vss ckp ckn d0 d1 d2 d3 d4 d5 d6 d7 ckd hk_dca
xbuf vdd vss ckd clkout hk_outbuf
xdcd vdd vss clkout dcd_clk cmp hk_dcd
.ends hk_afe
