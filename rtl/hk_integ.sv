module hk_integ #(
    parameter logic [9:0] RESET_CODE = 10'd512
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        run,          // integral path closed
    input  logic        dn,           // early, sampled on ref's falling edge: 1 lowers the code
    input  logic [1:0]  start,        // GEAR[5:4]
    input  logic [3:0]  k,
    input  logic        restart,      // GEAR written: the ladder starts again
    input  logic        load,
    input  logic [9:0]  load_val,
    input  logic [7:0]  load_frac,
    output logic [21:0] acc,
    output logic [9:0]  code,
    output logic [14:0] t,
    output logic [5:0]  b,
    output logic        rail_lo,
    output logic        rail_hi,
    output logic [2:0]  level,
    output logic        acq,          // acquisition ladder; 0 once it has reached the bottom
    output logic        reversal      // the sign turned this cycle
);
    // acc: 10 integer and 12 fraction bits, in DAC LSB; steps and P in 2^-12 LSB
    localparam int AW = 22;
    localparam logic [AW-1:0] ACC_MAX = '1;
    localparam logic [1:0] ST_ACQ = 2'd0, ST_TRACK = 2'd1, ST_HOLD = 2'd2;   // 3: flat tracking
    localparam logic [2:0] TOP_ACQ = 3'd7, TOP_TRACK = 3'd5;
    localparam int DWELL = 8, RAISE = 32, RAISE0 = 64, HOLD = 32;

    // level table (s, P) in LSB:
    //   level  s       P acquiring  P tracking
    //   7      1       2            -
    //   6      1/2     1            -
    //   5      1/4     1/2          2
    //   4      1/8     1/4          1
    //   3      1/16    1/8          1/2
    //   2      1/32    1/16         1/4
    //   1      1/64    1/32         1/8
    //   0      k/1024  0            0
    // acquiring, P = 2s: the ramp halves at each reversal after 8 cycles at a level;
    // tracking, P = 8s up to (2, 1/4): more damping against the 17 cycles of loop latency.
    // tracking leaves the bottom after 64 equal decisions, not 32: the settled loop's own limit
    // cycle holds one sign for 15 to 30 cycles, and at 32 the ladder rose in lock.
    // Acquisition first holds 32 cycles while the proportional path pulls the phase within fb's
    // high time: from a phase beyond it the BBPD's sign is the wrong one, and the ramp ran away.
    logic [13:0] s, p;
    assign s = (level == 3'd0) ? {8'd0, k, 2'b00} : 14'(4096 >> (3'd7 - level));
    assign p = (level == 3'd0) ? '0 : acq ? {s[12:0], 1'b0} : {s[10:0], 3'b000};

    logic [AW-1:0] acc_n;
    logic [11:0]   sd_sum;
    logic [12:0]   sd2_sum;
    logic [11:0]   sd, sd2;
    logic          c2;
    logic [9:0]    d_n;
    logic [14:0]   t_n;
    logic          step_on;
    logic [5:0]    settle;

    assign step_on = run && (start != ST_HOLD) && !restart && (settle == 6'd0);

    // code = sigma-delta(acc -+ P), clamped at the rails. The sigma-delta is MASH 1-1: a first-order
    // one alone, at a fraction within 1/32 of an integer, gives the phase a sawtooth of 32 cycles or
    // more, and the BBPD runs of 16 equal signs on a settled loop (doc/notes/rtl-sigma-delta-tone.md)
    // Both outcomes of dn are worked out from the registers, and dn, taken half a cycle late on ref's
    // falling edge (R14), only selects one (doc/notes/flow-integ-late-dn.md).
    logic [AW-1:0] acc_o [2];
    logic [12:0]   sd_o [2], sd2_o [2];
    logic [9:0]    d_o [2];

    for (genvar g = 0; g < 2; g++) begin : g_dn
        localparam logic DN = (g == 1);
        logic [AW:0]   a_sum, x_sum;
        logic [AW-1:0] a, x;
        logic [11:0]   d_wide;

        assign a_sum = DN ? {1'b0, acc} - {{(AW-13){1'b0}}, s} : {1'b0, acc} + {{(AW-13){1'b0}}, s};
        assign a     = load     ? {load_val, load_frac, 4'd0} :
                       !step_on ? acc :
                       a_sum[AW] ? (DN ? '0 : ACC_MAX) : a_sum[AW-1:0];
        assign x_sum = DN ? {1'b0, a} - {{(AW-13){1'b0}}, p} : {1'b0, a} + {{(AW-13){1'b0}}, p};
        assign x     = (load || !step_on) ? a :
                       x_sum[AW] ? (DN ? '0 : ACC_MAX) : x_sum[AW-1:0];

        assign sd_o[g]  = load ? 13'd0 : ({1'b0, sd} + {1'b0, x[11:0]});
        assign sd2_o[g] = load ? 13'd0 : ({1'b0, sd2} + {1'b0, sd_o[g][11:0]});
        assign d_wide   = {2'b00, x[21:12]} + {11'd0, sd_o[g][12]} + {11'd0, sd2_o[g][12]} - {11'd0, c2 && !load};
        assign d_o[g]   = d_wide[11] ? 10'd0 : d_wide[10] ? 10'd1023 : d_wide[9:0];
        assign acc_o[g] = a;
    end

    assign acc_n   = dn ? acc_o[1] : acc_o[0];
    assign sd_sum  = dn ? sd_o[1][11:0] : sd_o[0][11:0];
    assign sd2_sum = dn ? sd2_o[1] : sd2_o[0];
    assign d_n     = dn ? d_o[1]   : d_o[0];

    for (genvar i = 0; i < 15; i++) begin : g_therm
        assign t_n[i] = (d_n[9:6] > 4'(i));
    end

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            acc  <= {RESET_CODE, 12'd0};
            sd   <= '0;
            sd2  <= '0;
            c2   <= 1'b0;
            code <= RESET_CODE;
            for (int i = 0; i < 15; i++)
                t[i] <= (RESET_CODE[9:6] > i[3:0]);
            b    <= RESET_CODE[5:0];
        end else begin
            acc  <= acc_n;
            sd   <= sd_sum[11:0];
            sd2  <= sd2_sum[11:0];
            c2   <= sd2_sum[12];
            code <= d_n;
            t    <= t_n;
            b    <= d_n[5:0];
        end
    end

    assign rail_lo = (code == 10'd0);
    assign rail_hi = (code == 10'd1023);

    // ladder
    logic       last, seen;
    logic [3:0] dwell;
    logic [5:0] same, run_max;
    logic       ladder_on, raise, drop;

    assign ladder_on = step_on && (start == ST_ACQ || start == ST_TRACK);
    assign reversal  = step_on && seen && (dn != last);
    assign run_max   = (level == 3'd0 && !acq) ? 6'(RAISE0 - 1) : 6'(RAISE - 1);
    assign raise     = ladder_on && !reversal && (same == run_max)
                       && (level != (acq ? TOP_ACQ : TOP_TRACK));
    assign drop      = ladder_on && reversal && (level != 3'd0) && (!acq || dwell >= 4'(DWELL));

    always_ff @(posedge clk) begin
        if (!rst_n || !run || load || restart) begin
            level  <= (start == ST_ACQ) ? TOP_ACQ : 3'd0;
            acq    <= (start == ST_ACQ);
            settle <= (start == ST_ACQ) ? 6'(HOLD) : 6'd0;
            dwell <= '0;
            same  <= '0;
            seen  <= 1'b0;
            last  <= 1'b0;
        end else if (settle != 6'd0) begin
            if (start != ST_HOLD) settle <= settle - 6'd1;
        end else if (step_on) begin
            seen <= 1'b1;
            last <= dn;
            if (raise || drop) begin
                level <= raise ? level + 3'd1 : level - 3'd1;
                dwell <= '0;
                same  <= '0;
                if (drop && level == 3'd1) acq <= 1'b0;
            end else begin
                if (dwell != 4'(DWELL)) dwell <= dwell + 4'd1;
                same <= reversal ? 6'd1 : (same == run_max ? same : same + 6'd1);
            end
        end
    end
endmodule
