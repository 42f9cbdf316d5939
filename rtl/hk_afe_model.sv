`timescale 1ps / 1fs
`ifndef HK_ROOT
`define HK_ROOT "."
`endif

// simulation only; never synthesised
module hk_afe #(
    parameter string TABLE = "tests/cases/vco_table_tt.hex",   // under the repository's folder
    parameter real   PROP_LSB = 204.6,         // full PFD duty: I_cp R dC/dvp = 0.12 of C, 0.6 of C a full scale
    parameter real   SUPPLY_LSB_PER_V = 1033.0, // 0.3 MHz a mV at tt: 93 LSB for 90 mV
    parameter real   BIAS_DROOP = 0.01,        // the bias filter's start, a fraction of f
    parameter real   TAU_FILT_PS = 3.2e6,      // the filter's corner at 50 kHz
    parameter real   TAU_BYP_PS = 50.0e3,      // bypassed
    parameter real   PFD_RST_PS = 100.0,
    parameter real   DIV_DLY_PS = 150.0,
    parameter real   BBPD_DLY_PS = 400.0,
    parameter real   JIT_PS = 0.5,             // white jitter of each VCO half period, rms
    parameter int    SEED = 20261222
) (
    input  real vdd,
    input  real vss,
    input  wire \ref ,
    input  wire bias_en,
    input  wire prop_en,
    input  wire band0, band1, band2, band3,
    input  wire t0, t1, t2, t3, t4, t5, t6, t7, t8, t9, t10, t11, t12, t13, t14,
    input  wire b0, b1, b2, b3, b4, b5,
    input  wire p0, p1, s,
    input  wire d0, d1, d2, d3, d4, d5, d6, d7,
    input  wire dcd_clk,
    output reg  fb,
    output reg  early,
    output wire cmp,
    output wire clkout,
    output real vp,
    output real vcm,
    output reg  ckv,
    input  wire vco_byp
);
    // measured law: f in kHz at D = 0, 64, ..., 960, 1023, bands 0 to 15
    reg [23:0] law [0:16*17-1];
    string path;
    initial begin
        path = {`HK_ROOT, "/", TABLE};
        $readmemh(path, law);
        if (^law[0] === 1'bx || ^law[16*17-1] === 1'bx)
            $fatal(1, "hk_afe: no VCO law read from %s", path);
    end

    // a code offset the benches may set: the lock code moves by -offset_lsb
    real offset_lsb = 0.0;

    wire [3:0] band = {band3, band2, band1, band0};
    wire [14:0] t = {t14, t13, t12, t11, t10, t9, t8, t7, t6, t5, t4, t3, t2, t1, t0};
    wire [5:0] b = {b5, b4, b3, b2, b1, b0};

    function automatic integer ones(input [14:0] v);
        integer i;
        begin
            ones = 0;
            for (i = 0; i < 15; i = i + 1) ones = ones + v[i];
        end
    endfunction

    // f(band, D) in Hz, linear between the table's codes and along its end segments beyond them
    function automatic real f_law(input integer bd, input real d);
        integer i;
        real d0, d1, f0, f1;
        begin
            i = (d < 0.0) ? 0 : (d >= 960.0) ? 15 : $rtoi(d / 64.0);
            d0 = 64.0 * i;
            d1 = (i == 15) ? 1023.0 : 64.0 * (i + 1);
            f0 = law[bd * 17 + i];
            f1 = law[bd * 17 + i + 1];
            f_law = 1.0e3 * (f0 + (f1 - f0) * (d - d0) / (d1 - d0));
        end
    endfunction

    // pfd
    reg up = 1'b0, dn = 1'b0;
    always @(posedge \ref ) if (prop_en) up <= 1'b1;
    always @(posedge fb)    if (prop_en) dn <= 1'b1;
    always @(posedge up or posedge dn)
        if (up && dn) begin
            #(PFD_RST_PS);
            up <= 1'b0;
            dn <= 1'b0;
        end
    always @(negedge prop_en) begin
        up <= 1'b0;
        dn <= 1'b0;
    end

    // charge pump into R: vp steps by I_cp R while a pulse lasts (C2's 5 ns neglected)
    always @* begin
        vcm = vdd / 2.0;
        vp = vcm + 0.4 * ((up && !dn) ? 1.0 : (dn && !up) ? -1.0 : 0.0);
    end

    // vco: the phase in cycles, integrated exactly between changes of f
    real ph = 0.0, f = 0.0, t_last = 0.0, droop = 1.0, d_eff;
    event fchg;
    initial ckv = 1'b0;

    always @(up or dn or prop_en or bias_en or vco_byp or band or t or b or vdd) -> fchg;
    always @(posedge bias_en) droop = 1.0;

    task automatic advance;
        real dt;
        begin
            dt = $realtime - t_last;
            ph = ph + f * dt * 1.0e-12;
            droop = droop * $exp(-dt / (vco_byp ? TAU_BYP_PS : TAU_FILT_PS));
            t_last = $realtime;
            d_eff = 64.0 * ones(t) + b + offset_lsb + SUPPLY_LSB_PER_V * (vdd - 1.8)
                    + ((prop_en && up && !dn) ? PROP_LSB : (prop_en && dn && !up) ? -PROP_LSB : 0.0);
            f = bias_en ? f_law(band, d_eff) * (1.0 - BIAS_DROOP * droop) : 0.0;
        end
    endtask

    real target;
    integer seed = SEED;
    initial begin
        #0;
        advance;
        forever begin
            target = (ph < 0.5) ? 0.5 : 1.0;
            if (f <= 0.0) begin
                @(fchg);
            end else begin
                fork
                    #((target - ph) / f * 1.0e12);
                    @(fchg);
                join_any
                disable fork;
            end
            advance;
            // within a femtosecond of the edge: on it (the time step)
            if (f > 0.0 && (target - ph) / f < 1.0e-15) ph = target;
            // an edge: the ring's noise moves the next one
            if (ph >= 1.0) begin
                ph = -JIT_PS * 1.0e-12 * f * $dist_normal(seed, 0, 1000) / 1000.0;
                ckv = 1'b1;
            end else if (ph >= 0.5 && ckv) begin
                ph = 0.5 - JIT_PS * 1.0e-12 * f * $dist_normal(seed, 0, 1000) / 1000.0;
                ckv = 1'b0;
            end
        end
    end

    // divider: N = 2 (5 + p) + s, latched at the count's start; fb high floor(N/2) cycles
    integer cnt = 0, n = 16;
    initial fb = 1'b0;
    always @(posedge ckv) begin
        if (cnt == n - 1) begin
            cnt = 0;
            n = 2 * (5 + {p1, p0}) + s;
        end else begin
            cnt = cnt + 1;
        end
        fb <= #(DIV_DLY_PS) (cnt < n / 2);
    end

    // bbpd: early = fb already high at ref's rising edge
    initial early = 1'b0;
    always @(posedge \ref ) early <= #(BBPD_DLY_PS) fb;

    assign clkout = ckv;

    // duty detector: the model's clock is 50 %, and code 128 leaves the duty as it is, so the
    // output is above 50 % for codes over 128; taken at dcd_clk's rise as hk_dcd's latch does
    reg cmp_q = 1'b0;
    always @(posedge dcd_clk) cmp_q <= ({d7, d6, d5, d4, d3, d2, d1, d0} > 8'd128);
    assign cmp = cmp_q;
endmodule
