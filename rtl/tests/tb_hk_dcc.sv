// run.py: include rtl/tests
`timescale 1ns / 1ps

// hk_dca, hk_outbuf and hk_dcd as equations: duty = d_in + k (code - 128) %, averaged by two poles
// (8 and 8 ns, hk_dcd's nominal; or 8 and 34 ns, the tail its average showed at ss, 125 C), compared
// with 50 % + offset on dcd_clk's rising edge, cmp valid 1.5 ns later
module tb_hk_dcc_plant (
    input  logic       dcd_clk,
    input  logic [7:0] code,
    output logic       cmp
);
    real d_in = 50.0, k = 0.2, offset = 0.0, tau = 8.0;
    real a1 = 50.0, avg = 50.0;
    real duty;

    assign duty = d_in + k * (real'(code) - 128.0);

    // 1 ns steps of the two poles (exact for a held input)
    initial forever begin
        #1;
        a1  = duty + (a1 - duty) * 0.8824969;           // exp(-1/8)
        avg = a1 + (avg - a1) * $exp(-1.0 / tau);
    end

    initial cmp = 1'b0;
    always @(posedge dcd_clk) cmp <= #1.5 (avg > 50.0 + offset);
endmodule

module tb_hk_dcc;
    logic       clk = 1'b0, rst_n = 1'b0, byp = 1'b0, run = 1'b0;
    logic [7:0] ovr = 8'd128;
    logic [7:0] dcc;
    logic       dcd_clk, cmp, cmp_s;

    hk_sync sync (.clk_ref(clk), .rst_n, .fb(1'b0), .arm(1'b0), .rst_fb_n(), .fb_cnt(), .cmp, .cmp_s);
    hk_dcc dut (.clk, .rst_n, .byp, .run, .cmp_s, .ovr, .dcc, .dcd_clk);
    tb_hk_dcc_plant plant (.dcd_clk, .code(dcc), .cmp);

    // hk_dcc inside hk_ctrl: CTRL's DCC enable and open loop, lock, the DCC and DCCRB registers
    logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
    logic [3:0]  paddr = '0;
    logic [7:0]  pwdata = '0, prdata;
    logic        pready, pslverr, bias_en, prop_en, div_s, c_dcd_clk, c_cmp, lock, lol, vco_byp;
    logic [3:0]  band;
    logic [14:0] dac_t;
    logic [5:0]  dac_b;
    logic [1:0]  div_p;
    logic [7:0]  c_dcc;

    hk_ctrl ctrl (
        .clk_ref(clk), .rst_n, .fb(1'b0), .early(1'b0), .cmp(c_cmp), .psel, .penable, .pwrite, .paddr,
        .pwdata, .prdata, .pready, .pslverr, .bias_en, .prop_en, .band, .dac_t, .dac_b, .div_p, .div_s,
        .dcc(c_dcc), .dcd_clk(c_dcd_clk), .lock, .lol, .vco_byp
    );
    tb_hk_dcc_plant c_plant (.dcd_clk(c_dcd_clk), .code(c_dcc), .cmp(c_cmp));

    always #10 clk = ~clk;                  // clk_ref, 50 MHz

    localparam int BUDGET = 75;             // 1.5 us in clk_ref cycles (architecture section 4)
    localparam int SEARCH_END = 71;         // 8 steps: settles of 8, 8, 7, 6, 5, 5, 4, 4 cycles, 3 more each

    int checks = 0, failures = 0;
    int unsigned rng = 32'h6b8b4567;

    `include "tb_checks.svh"

    task automatic cycle();
        @(posedge clk);
        #1;
    endtask

    // the code a perfect search ends on: the highest code whose duty is not above 50 % + offset
    function automatic int ideal();
        int c;
        c = -1;
        for (int i = 0; i < 256; i++)
            if (plant.d_in + plant.k * (i - 128) <= 50.0 + plant.offset) c = i;
        return c < 0 ? 0 : c;
    endfunction

    function automatic real err_pct(input int code);
        return plant.d_in + plant.k * (code - 128) - 50.0 - plant.offset;
    endfunction

    // strobes come no sooner than 4 cycles after a code change, one cycle wide
    realtime t_change = 0.0, t_rise = 0.0;
    int      strobes = 0, early_strobes = 0, wide = 0;
    logic [7:0] dcc_was = 8'd128;
    always @(posedge clk) begin
        #2;
        if (dcc !== dcc_was) t_change = $realtime - 2.0;
        dcc_was = dcc;
    end
    always @(posedge dcd_clk) begin
        strobes++;
        if ($realtime - t_change < 79.0) early_strobes++;
        t_rise = $realtime;
    end
    always @(negedge dcd_clk) if ($realtime - t_rise > 21.0) wide++;

    // one search from a lock edge: within the budget and on the ideal code (within tol of it, where
    // the average settles slowly); returns the cycles until the search ended
    task automatic search(input string what, input real d_in, input real k, output int n, input int tol = 0);
        int c0, f0, want, s0;
        c0 = checks; f0 = failures;
        plant.d_in = d_in;
        plant.k = k;
        run = 1'b0;
        repeat (4) cycle();
        s0 = strobes;
        early_strobes = 0;
        run = 1'b1;
        cycle();
        check($sformatf("%s: the search starts at 128 (%0d)", what, dcc), dcc == 8'd128);
        n = 1;
        while (dut.state == 3'd1 && n < 200) begin
            cycle();
            n++;
        end
        want = ideal();
        check($sformatf("%s: search ended in %0d cycles (budget %0d)", what, n, BUDGET), n <= BUDGET);
        check($sformatf("%s: %0d decisions", what, strobes - s0), strobes - s0 == 8);
        check($sformatf("%s: code %0d, ideal %0d", what, dcc, want), dcc <= want + tol && dcc + tol >= want);
        check($sformatf("%s: strobes 80 ns or more after a code change (%0d early)", what, early_strobes),
              early_strobes == 0);
        $display("    %s: code %0d after %0d cycles, duty error %+.3f %%", what, dcc, n, err_pct(dcc));
        group(what, c0, f0);
    endtask

    task automatic apb(input logic [3:0] a, input logic [7:0] d, input logic wr, output logic [7:0] q);
        psel = 1'b1; penable = 1'b0; pwrite = wr; paddr = a; pwdata = d;
        cycle();
        penable = 1'b1;
        #1;
        q = prdata;
        cycle();
        psel = 1'b0; penable = 1'b0; pwrite = 1'b0;
    endtask

    // decisions of the tracking loop until the code has stayed n decisions
    task automatic track(input int n_dec);
        repeat (n_dec * 16) cycle();
    endtask

    int n, moves, at_park, code0, lo, hi;
    logic [7:0] rd;

    initial begin
        int c0, f0;

        // reset
        c0 = checks; f0 = failures;
        repeat (3) cycle();
        check("in reset: code 128, no strobe", dcc == 8'd128 && dcd_clk === 1'b0);
        rst_n = 1'b1;
        ovr = 8'd77;
        repeat (2) cycle();
        check($sformatf("idle: the code follows the register (%0d)", dcc), dcc == 8'd77);
        repeat (40) cycle();
        check("idle: no strobe", strobes == 0);
        group("reset, idle", c0, f0);

        // searches: 40 % and 60 % inputs at 500 MHz (ff) and 800 MHz (ss), and in between
        search("40 %, 500 MHz, 2.6 ps an LSB", 40.0, 0.13, n);
        search("60 %, 500 MHz, 2.6 ps an LSB", 60.0, 0.13, n);
        search("40 %, 800 MHz, 4.2 ps an LSB", 40.0, 0.336, n);
        search("60 %, 800 MHz, 4.2 ps an LSB", 60.0, 0.336, n);
        search("50 %, 800 MHz, 3 ps an LSB", 50.0, 0.24, n);
        search("46.3 %, 650 MHz, 3.5 ps an LSB", 46.3, 0.227, n);
        // the slow average: the search within an LSB, and tracking onto the edge
        plant.tau = 34.0;
        for (int i = 0; i < 3; i++) begin
            c0 = checks; f0 = failures;
            search($sformatf("%s, the ss average (34 ns)", i == 0 ? "40 %, 500 MHz" : i == 1 ? "60 %, 800 MHz"
                             : "48.1 %, 500 MHz"), i == 0 ? 40.0 : i == 1 ? 60.0 : 48.1, i == 1 ? 0.336 : 0.21, n, 1);
            track(8);
            check($sformatf("... tracking: code %0d, ideal %0d", dcc, ideal()), dcc == ideal() || dcc == ideal() + 1);
            group("    and 8 tracking decisions", c0, f0);
        end
        plant.tau = 8.0;
        plant.offset = 0.6;
        search("55 %, comparator offset +0.6 %", 55.05, 0.2, n);
        plant.offset = -0.6;
        search("45 %, comparator offset -0.6 %", 45.05, 0.2, n);
        plant.offset = 0.0;
        for (int i = 0; i < 12; i++)
            search($sformatf("random input %0d", i), 38.0 + 24.0 * (rand32() % 1000) / 1000.0,
                   0.1 + 0.25 * (rand32() % 1000) / 1000.0, n);

        // ends of the range: the code stops at 0 or 255, never wraps
        c0 = checks; f0 = failures;
        search("out of range high (80 %): code 0", 80.0, 0.1, n);
        track(8);
        check($sformatf("80 %%: tracking stays at 0 (%0d)", dcc), dcc == 8'd0);
        search("out of range low (20 %): code 255", 20.0, 0.1, n);
        track(8);
        check($sformatf("20 %%: tracking stays at 255 (%0d)", dcc), dcc == 8'd255);
        group("ends of the range", c0, f0);

        // tracking: one step up, back, then parked; probes only every 64 decisions
        c0 = checks; f0 = failures;
        search("tracking from 44.1 %, 0.3 % an LSB", 44.1, 0.3, n);
        code0 = dcc;
        moves = 0; at_park = 0; lo = 255; hi = 0;
        for (int d = 0; d < 200; d++) begin
            dcc_was = dcc;
            repeat (16) @(posedge clk);
            #1;
            if (dcc != dcc_was) moves++;
            if (dcc == code0) at_park++;
            if (dcc < lo) lo = dcc;
            if (dcc > hi) hi = dcc;
        end
        check($sformatf("tracking within one LSB of the search (%0d..%0d, from %0d)", lo, hi, code0),
              lo == code0 && hi == code0 + 1);
        check($sformatf("parked: %0d of 200 decision periods on the search's code", at_park), at_park >= 190);
        check($sformatf("dither guard: %0d moves in 200 decisions", moves), moves <= 10 && moves >= 2);
        check("parked", dut.state == 3'd3 || dut.state == 3'd4);
        group("tracking, park and probe (dither guard)", c0, f0);

        // drift: the duty moves 2 % either way, and the code follows
        c0 = checks; f0 = failures;
        code0 = dcc;
        plant.d_in = 46.1;
        track(30);
        check($sformatf("drift +2 %%: code %0d, error %+.2f %%", dcc, err_pct(dcc)),
              err_pct(dcc) <= plant.k && err_pct(dcc) > -plant.k);
        plant.d_in = 42.1;
        track(120);
        check($sformatf("drift -4 %%: code %0d, error %+.2f %%", dcc, err_pct(dcc)),
              err_pct(dcc) <= plant.k && err_pct(dcc) > -plant.k);
        group("drift followed in tracking", c0, f0);

        // lock lost: the code holds and strobes stop; the next lock searches again
        c0 = checks; f0 = failures;
        code0 = dcc;
        run = 1'b0;
        repeat (2) cycle();
        n = strobes;
        plant.d_in = 55.0;
        repeat (100) cycle();
        check($sformatf("lock lost: code held (%0d)", dcc), dcc == code0);
        check("lock lost: no strobe", strobes == n && dcd_clk === 1'b0);
        search("relock: a new search", 55.0, 0.3, n);
        group("lock lost and regained", c0, f0);

        // bypass: the code is the register at once, no strobe; leaving it starts a search
        c0 = checks; f0 = failures;
        ovr = 8'd200;
        byp = 1'b1;
        repeat (2) cycle();
        check($sformatf("bypass: code = register (%0d)", dcc), dcc == 8'd200);
        n = strobes;
        repeat (50) cycle();
        ovr = 8'd3;
        cycle();
        check($sformatf("bypass: follows a new register value (%0d)", dcc), dcc == 8'd3);
        check("bypass: no strobe", strobes == n && dcd_clk === 1'b0);
        byp = 1'b0;
        cycle();
        check($sformatf("bypass left while locked: search from 128 (%0d)", dcc), dcc == 8'd128);
        repeat (SEARCH_END + 2) cycle();
        check($sformatf("... ended on %0d, ideal %0d", dcc, ideal()), dcc == ideal());
        group("bypass to the override register", c0, f0);

        // reset in the middle of a search
        c0 = checks; f0 = failures;
        run = 1'b0;
        repeat (2) cycle();
        run = 1'b1;
        repeat (20) cycle();
        rst_n = 1'b0;
        cycle();
        check($sformatf("reset mid-search: code 128, no strobe, idle (%0d)", dcc),
              dcc == 8'd128 && dcd_clk === 1'b0 && dut.state == 3'd0);
        rst_n = 1'b1;
        run = 1'b0;
        ovr = 8'd99;
        repeat (2) cycle();
        check("after reset: the register's code", dcc == 8'd99);
        group("reset", c0, f0);

        // in hk_ctrl: DCC on after the bias wait, lock forced (the loop is not simulated here)
        c0 = checks; f0 = failures;
        c_plant.d_in = 57.3;
        c_plant.k = 0.25;
        apb(4'h5, 8'd140, 1'b1, rd);                   // DCC register 140
        apb(4'h0, 8'h09, 1'b1, rd);                    // enable, DCC on, no auto band
        repeat (80) cycle();
        check($sformatf("hk_ctrl: DCC on, not locked: dcc is the register (%0d)", c_dcc), c_dcc == 8'd140 && !lock);
        check("hk_ctrl: no strobe before lock", c_dcd_clk === 1'b0);
        force ctrl.lock_ref = 1'b1;
        cycle();
        cycle();
        check($sformatf("hk_ctrl: lock starts the search at 128 (%0d)", c_dcc), c_dcc == 8'd128);
        repeat (SEARCH_END + 2) cycle();
        apb(4'hB, 8'd0, 1'b0, rd);
        check($sformatf("hk_ctrl: search ends on %0d (duty %+.2f %% from 50)", c_dcc,
                        c_plant.d_in + c_plant.k * (int'(c_dcc) - 128) - 50.0),
              c_plant.d_in + c_plant.k * (int'(c_dcc) - 128) <= 50.0 && c_plant.d_in + c_plant.k * (int'(c_dcc) + 1 - 128) > 50.0);
        check($sformatf("hk_ctrl: DCCRB reads the code (%0d, %0d)", rd, c_dcc), rd == c_dcc);
        code0 = c_dcc;
        apb(4'h0, 8'h01, 1'b1, rd);                    // DCC off
        cycle();
        check($sformatf("hk_ctrl: DCC off: the register (%0d)", c_dcc), c_dcc == 8'd140);
        n = 0;
        for (int i = 0; i < 60; i++) begin cycle(); n += c_dcd_clk; end
        check("hk_ctrl: DCC off: no strobe", n == 0);
        apb(4'h0, 8'h09, 1'b1, rd);                    // on again while locked
        cycle();
        check($sformatf("hk_ctrl: DCC on while locked: a new search (%0d)", c_dcc), c_dcc == 8'd128);
        repeat (SEARCH_END + 2) cycle();
        check($sformatf("hk_ctrl: ... on the same code (%0d)", c_dcc), c_dcc == code0);
        apb(4'h0, 8'h19, 1'b1, rd);                    // open loop
        cycle();
        check($sformatf("hk_ctrl: open loop: the register (%0d)", c_dcc), c_dcc == 8'd140);
        apb(4'h0, 8'h09, 1'b1, rd);
        repeat (SEARCH_END + 4) cycle();
        release ctrl.lock_ref;
        repeat (3) cycle();
        code0 = c_dcc;
        c_plant.d_in = 45.0;
        repeat (100) cycle();
        check($sformatf("hk_ctrl: lock low: the code holds (%0d, %0d)", c_dcc, code0), c_dcc == code0 && !lock);
        group("hk_dcc in hk_ctrl: DCC enable, open loop, lock, DCCRB", c0, f0);

        check($sformatf("every strobe one clk_ref cycle wide (%0d wider)", wide), wide == 0);
        $display("tb_hk_dcc: checks = %0d failures = %0d", checks, failures);
        $finish(0);
    end
endmodule
