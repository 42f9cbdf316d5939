// Test input of rtl/tests/tb_hk_ctrl_cosim.sv: a warm start with one refused write (NDIV 9).
`HK_WRITE(4'h1, 8'd11)   // NDIV 11: div_p 0, div_s 1
`HK_WRITE(4'h1, 8'd9)    // NDIV 9: refused (pslverr), NDIV stays 11
`HK_WRITE(4'h2, 8'd3)    // BAND 3
`HK_WRITE(4'h3, 8'h03)   // DAC 777, D[9:8]
`HK_WRITE(4'h4, 8'h09)   // DAC 777, D[7:0]: presets the accumulator
`HK_WRITE(4'h5, 8'h55)   // DCC 0x55
`HK_WRITE(4'h6, 8'h02)   // GEAR: the acquisition ladder from its top, k 2
`HK_WRITE(4'h0, 8'h01)   // CTRL: enable
