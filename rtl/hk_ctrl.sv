module hk_ctrl (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        fb,
    input  logic        early,
    input  logic        cmp,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [3:0]  paddr,
    input  logic [7:0]  pwdata,
    output logic [7:0]  prdata,
    output logic        pready,
    output logic        pslverr,
    output logic        bias_en,
    output logic        prop_en,
    output logic [3:0]  band,
    output logic [14:0] dac_t,
    output logic [5:0]  dac_b,
    output logic [1:0]  div_p,
    output logic        div_s,
    output logic [7:0]  dcc,
    output logic        dcd_clk,
    output logic        lock,
    output logic        lol,
    output logic        vco_byp
);
    localparam logic [2:0] S_OPEN = 3'd5, S_ERR = 3'd6;

    logic        enable, auto_band, open_loop, relock, dcc_en;
    /* verilator lint_off UNUSEDSIGNAL */
    logic        reversal, rail_lo, rail_hi, cal_busy;
    logic [21:0] acc;
    /* verilator lint_on UNUSEDSIGNAL */
    logic [4:0]  ndiv;
    logic [3:0]  band_ovr, k, cal_band;
    logic [9:0]  dac_ovr, code, cal_code;
    logic [7:0]  frac, dcc_ovr, status, fb_cnt;
    logic        dac_wr, gear_wr, ndiv_wr;
    logic [1:0]  start;
    logic [2:0]  state, level;
    logic        early_f, acq, closed, cal_go, preset, cal_dac_phase, cal_done, cal_err, cal_load;
    logic        loss, lol_q, rst_fb_n, lock_ref, cmp_s;

    hk_regs u_regs (
        .clk(clk_ref), .rst_n,
        .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .pslverr,
        .enable, .auto_band, .relock, .dcc_en, .open_loop, .ndiv, .band_ovr, .dac_ovr, .dac_wr,
        .dcc_ovr, .frac, .ndiv_wr, .start, .k, .gear_wr,
        .status, .band_now(band), .code_now(code), .dcc_now(dcc), .level
    );

    hk_seq u_seq (
        .clk(clk_ref), .rst_n,
        .enable, .auto_band, .open_loop, .relock, .ndiv_wr, .loss,
        .cal_dac_phase, .cal_done, .cal_err,
        .state, .bias_en, .vco_byp, .prop_en, .cal_go, .preset, .closed
    );

    hk_sync u_sync (.clk_ref, .rst_n, .fb, .arm(bias_en), .rst_fb_n, .fb_cnt, .cmp, .cmp_s);

    hk_cal u_cal (
        .clk(clk_ref), .rst_n, .go(cal_go), .fb_cnt,
        .busy(cal_busy), .dac_phase(cal_dac_phase), .done(cal_done), .err(cal_err),
        .band(cal_band), .code(cal_code), .load(cal_load)
    );

    // R14: early is taken half a cycle after the BBPD decided, away from the edge that moves it
    always_ff @(negedge clk_ref) begin
        if (!rst_n) early_f <= 1'b0;
        else        early_f <= early;
    end

    hk_integ u_integ (
        .clk(clk_ref), .rst_n,
        .run(closed), .dn(early_f), .start, .k, .restart(gear_wr),
        .load(cal_load || dac_wr || preset || state == S_OPEN),
        .load_val(cal_load ? cal_code : dac_ovr), .load_frac(cal_load ? 8'd0 : frac),
        .acc, .code, .t(dac_t), .b(dac_b), .rail_lo, .rail_hi, .level, .acq, .reversal
    );

    hk_lock u_lock (
        .clk(clk_ref), .rst_n, .fb, .rst_fb_n, .active(closed), .fb_cnt, .dn(early_f),
        .level, .acq, .code, .lock, .lock_ref, .loss
    );

    // loss of lock is sticky until the sequence starts again from off
    always_ff @(posedge clk_ref) begin
        if (!rst_n || !enable) lol_q <= 1'b0;
        else if (loss)         lol_q <= 1'b1;
    end

    // the duty search follows lock; DCC off or open loop hands dcc to its register
    hk_dcc u_dcc (
        .clk(clk_ref), .rst_n, .byp(!dcc_en || open_loop), .run(lock_ref), .cmp_s, .ovr(dcc_ovr),
        .dcc, .dcd_clk
    );

    // band follows calibration only with auto band, closed loop; div_p decodes NDIV (latched at ld)
    assign band    = (auto_band && !open_loop) ? cal_band : band_ovr;
    assign div_p   = 2'(ndiv[4:1] - 4'd5);
    assign div_s   = ndiv[0];
    assign lol     = lol_q;
    assign status  = {state == S_ERR, state, prop_en, bias_en, lol, lock_ref};
endmodule
