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
    localparam int BIAS_WAIT = 64;            // hk_bias settles within 1 us

    localparam logic [2:0] S_OFF = 3'd0, S_BIAS = 3'd1, S_LOOP = 3'd4, S_OPEN = 3'd5;

    logic        enable, open_loop;
    /* verilator lint_off UNUSEDSIGNAL */
    logic        auto_band, relock, dcc_en, ndiv_wr, acq, reversal;
    logic [21:0] acc;
    logic        rail_lo, rail_hi;
    logic [1:0]  placeholder_q;
    /* verilator lint_on UNUSEDSIGNAL */
    logic [4:0]  ndiv;
    logic [3:0]  band_ovr, k;
    logic [9:0]  dac_ovr, code;
    logic [7:0]  frac;
    logic        dac_wr, gear_wr;
    logic [7:0]  dcc_ovr, status;
    logic [1:0]  start;
    logic [2:0]  state, level;
    logic [5:0]  wait_cnt;
    logic        early_f, prop_en_q, bias_en_q, byp_q, run;

    hk_regs u_regs (
        .clk(clk_ref), .rst_n,
        .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .pslverr,
        .enable, .auto_band, .relock, .dcc_en, .open_loop, .ndiv, .band_ovr, .dac_ovr, .dac_wr,
        .dcc_ovr, .frac, .ndiv_wr, .start, .k, .gear_wr,
        .status, .band_now(band), .code_now(code), .dcc_now(dcc), .level
    );

    // off -> bias wait (bypass closed) -> loop closed, or open loop
    always_ff @(posedge clk_ref) begin
        if (!rst_n || !enable) begin
            state    <= S_OFF;
            wait_cnt <= '0;
        end else begin
            case (state)
                S_OFF: state <= S_BIAS;
                S_BIAS: begin
                    wait_cnt <= wait_cnt + 6'd1;
                    if (wait_cnt == 6'(BIAS_WAIT - 1))
                        state <= open_loop ? S_OPEN : S_LOOP;
                end
                default: state <= open_loop ? S_OPEN : S_LOOP;
            endcase
        end
    end

    always_ff @(posedge clk_ref) begin
        if (!rst_n) begin
            bias_en_q <= 1'b0;
            byp_q     <= 1'b0;
            prop_en_q <= 1'b0;
        end else begin
            bias_en_q <= enable;
            byp_q     <= enable && (state == S_OFF || state == S_BIAS);
            prop_en_q <= (state == S_LOOP) && !open_loop;
        end
    end

    // R14: early is taken half a cycle after the BBPD decided, away from the edge that moves it
    always_ff @(negedge clk_ref) begin
        if (!rst_n) early_f <= 1'b0;
        else        early_f <= early;
    end

    // fb and cmp wait for the fb counter and the duty counter
    always_ff @(posedge clk_ref) begin
        if (!rst_n) placeholder_q <= 2'b00;
        else        placeholder_q <= {fb, cmp};
    end

    assign run = prop_en_q && state == S_LOOP && !open_loop;

    hk_integ u_integ (
        .clk(clk_ref), .rst_n,
        .run, .dn(early_f), .start, .k, .restart(gear_wr),
        .load(dac_wr || open_loop), .load_val(dac_ovr), .load_frac(frac),
        .acc, .code, .t(dac_t), .b(dac_b), .rail_lo, .rail_hi, .level, .acq, .reversal
    );

    // div_p decodes NDIV; the counters latch it at ld
    assign bias_en = bias_en_q;
    assign prop_en = prop_en_q;
    assign vco_byp = byp_q;
    assign band    = band_ovr;
    assign div_p   = 2'(ndiv[4:1] - 4'd5);
    assign div_s   = ndiv[0];
    assign dcc     = dcc_ovr;
    assign dcd_clk = 1'b0;
    assign lock    = 1'b0;
    assign lol     = 1'b0;
    assign status  = {1'b0, state, prop_en, bias_en, lol, lock};
endmodule
