module hk_pll (
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic       psel,
    input  logic       penable,
    input  logic       pwrite,
    input  logic [3:0] paddr,
    input  logic [7:0] pwdata,
    output logic [7:0] prdata,
    output logic       pready,
    output logic       pslverr,
    output logic       clkout,
    output logic       lock,
    output logic       lol
);
    wire        bias_en, prop_en, div_s, dcd_clk, fb, early, cmp, ckv, vco_byp;
    wire [3:0]  band;
    wire [14:0] t;
    wire [5:0]  b;
    wire [1:0]  p;
    wire [7:0]  d;
    // supply, in volts: the behavioural front end reads it
    real        vdd = 1.8, vss = 0.0, vp, vcm;

    hk_ctrl u_ctrl (
        .clk_ref, .rst_n, .fb, .early, .cmp,
        .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .pslverr,
        .bias_en, .prop_en, .band, .dac_t(t), .dac_b(b), .div_p(p), .div_s, .dcc(d), .dcd_clk,
        .lock, .lol, .vco_byp
    );

    // the analog front end: spice/hk_afe.spice, and hk_afe in rtl/hk_afe_model.sv for simulation
    hk_afe u_afe (
        .vdd, .vss, .\ref (clk_ref), .bias_en, .prop_en,
        .band0(band[0]), .band1(band[1]), .band2(band[2]), .band3(band[3]),
        .t0(t[0]), .t1(t[1]), .t2(t[2]), .t3(t[3]), .t4(t[4]), .t5(t[5]), .t6(t[6]), .t7(t[7]),
        .t8(t[8]), .t9(t[9]), .t10(t[10]), .t11(t[11]), .t12(t[12]), .t13(t[13]), .t14(t[14]),
        .b0(b[0]), .b1(b[1]), .b2(b[2]), .b3(b[3]), .b4(b[4]), .b5(b[5]),
        .p0(p[0]), .p1(p[1]), .s(div_s),
        .d0(d[0]), .d1(d[1]), .d2(d[2]), .d3(d[3]), .d4(d[4]), .d5(d[5]), .d6(d[6]), .d7(d[7]),
        .dcd_clk, .fb, .early, .cmp, .clkout, .vp, .vcm, .ckv, .vco_byp
    );
endmodule
