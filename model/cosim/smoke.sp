haakclk cosim smoke deck: hk_ctrl in d_cosim, its DAC code and ladder level against the acquisition ladder's equations
* run in a folder that holds hk_ctrl_cosim.vvp compiled with cosim.SMOKE_REGS' init (cosim.py smoke)

.param vdd=1.8
vref  clk_ref 0 pulse(0 {vdd} 10n 20p 20p 9.98n 20n)
vrst  rst_n   0 {vdd}
vfb   fb      0 0
vearl early   0 pulse(0 {vdd} 0.505u 20p 20p 0.6u 10u)
vcmp  cmp     0 0

* hk_ctrl (rtl/hk_ctrl.sv) in d_cosim; inputs: clk_ref rst_n fb early cmp
ahk_in [clk_ref rst_n fb early cmp] [hk_clk_ref hk_rst_n hk_fb hk_early hk_cmp] hk_adc
ahk_logic [hk_clk_ref hk_rst_n hk_fb hk_early hk_cmp]
+ [hk_bias_en hk_prop_en hk_band3 hk_band2 hk_band1 hk_band0 hk_t14 hk_t13 hk_t12 hk_t11 hk_t10 hk_t9 hk_t8 hk_t7 hk_t6 hk_t5 hk_t4 hk_t3 hk_t2 hk_t1 hk_t0 hk_b5 hk_b4 hk_b3 hk_b2 hk_b1 hk_b0 hk_p1 hk_p0 hk_s hk_d7 hk_d6 hk_d5 hk_d4 hk_d3 hk_d2 hk_d1 hk_d0 hk_dcd_clk hk_lock hk_lol hk_vco_byp hk_lvl2 hk_lvl1 hk_lvl0] hk_logic
ahk_out [hk_bias_en hk_prop_en hk_band3 hk_band2 hk_band1 hk_band0 hk_t14 hk_t13 hk_t12 hk_t11 hk_t10 hk_t9 hk_t8 hk_t7 hk_t6 hk_t5 hk_t4 hk_t3 hk_t2 hk_t1 hk_t0 hk_b5 hk_b4 hk_b3 hk_b2 hk_b1 hk_b0 hk_p1 hk_p0 hk_s hk_d7 hk_d6 hk_d5 hk_d4 hk_d3 hk_d2 hk_d1 hk_d0 hk_dcd_clk hk_lock hk_lol hk_vco_byp hk_lvl2 hk_lvl1 hk_lvl0]
+ [bias_en prop_en band3 band2 band1 band0 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 b5 b4 b3 b2 b1 b0 p1 p0 s d7 d6 d5 d4 d3 d2 d1 d0 dcd_clk lock lol vco_byp lvl2 lvl1 lvl0] hk_dac
.model hk_adc adc_bridge in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p
.model hk_logic d_cosim simulation="ivlng" sim_args=["hk_ctrl_cosim.vvp"] delay=10p
.model hk_dac dac_bridge out_low=0 out_high=1.8 out_undef=0.9 t_rise=20p t_fall=20p

* the code the DAC cells spell: D = 64 x (unary cells on) + binary cells
bcode code 0 v = (64*(v(t0) + v(t1) + v(t2) + v(t3) + v(t4) + v(t5) + v(t6) + v(t7) + v(t8) + v(t9) + v(t10) + v(t11) + v(t12) + v(t13) + v(t14)) + 1*v(b0) + 2*v(b1) + 4*v(b2) + 8*v(b3) + 16*v(b4) + 32*v(b5)) / {vdd}
bband band 0 v = (8*v(band3) + 4*v(band2) + 2*v(band1) + v(band0)) / {vdd}
bdivp div_p 0 v = (2*v(p1) + v(p0)) / {vdd}
bdcc  dcc 0 v = (128*v(d7) + 64*v(d6) + 32*v(d5) + 16*v(d4) + 8*v(d3) + 4*v(d2) + 2*v(d1) + v(d0)) / {vdd}
bflag flags 0 v = (v(dcd_clk) + v(lock) + v(lol)) / {vdd}
blvl  lvl 0 v = (4*v(lvl2) + 2*v(lvl1) + v(lvl0)) / {vdd}

.control
set num_threads=1
option klu
tran 100p 2u
meas tran code_0 find v(code) at=5n
meas tran code_1 find v(code) at=0.1u
meas tran code_2 find v(code) at=0.5u
meas tran code_3 find v(code) at=0.8u
meas tran code_4 find v(code) at=1.1u
meas tran code_5 find v(code) at=1.2u
meas tran code_6 find v(code) at=1.6u
meas tran code_7 find v(code) at=2.0u
meas tran lvl_0 find v(lvl) at=5n
meas tran lvl_1 find v(lvl) at=0.1u
meas tran lvl_2 find v(lvl) at=0.5u
meas tran lvl_3 find v(lvl) at=0.8u
meas tran lvl_4 find v(lvl) at=1.1u
meas tran lvl_5 find v(lvl) at=1.2u
meas tran lvl_6 find v(lvl) at=1.6u
meas tran lvl_7 find v(lvl) at=2.0u
meas tran m_byp find v(vco_byp) at=0.1u
meas tran m_bias_en find v(bias_en) at=0.1u
meas tran m_prop_en find v(prop_en) at=0.1u
meas tran m_band find v(band) at=0.1u
meas tran m_div_p find v(div_p) at=0.1u
meas tran m_div_s find v(s) at=0.1u
meas tran m_dcc find v(dcc) at=0.1u
meas tran m_flags find v(flags) at=1.5u
quit
.endc
.end
