`timescale 1ns / 1ps

module tb_hk_integ;
    logic        clk = 1'b0, rst_n = 1'b0;
    logic        run = 1'b0, dn = 1'b0, load = 1'b0, restart = 1'b0;
    logic [1:0]  start = 2'd0;
    logic [3:0]  k = 4'd2;
    logic [9:0]  load_val = '0;
    logic [7:0]  load_frac = '0;
    logic [21:0] acc;
    logic [9:0]  code;
    logic [14:0] t;
    logic [5:0]  b;
    logic        rail_lo, rail_hi, acq, reversal;
    logic [2:0]  level;

    int checks = 0, failures = 0;
    localparam int ACC_MAX = (1 << 22) - 1;

    hk_integ dut (.*);

    always #10 clk = ~clk;

    // inputs change 1 ns after a rising edge and are seen at the next one
    task automatic cycle();
        @(posedge clk);
        #1;
    endtask

    task automatic check(input string what, input bit ok);
        checks++;
        if (!ok) begin
            failures++;
            if (failures < 20)
                $display("  FAIL %s (acc=%0d code=%0d level=%0d acq=%0d)", what, acc, code, level, acq);
        end
    endtask

    task automatic group(input string name, input int c0, input int f0);
        $display("%-52s checks %5d  failures %0d", name, checks - c0, failures - f0);
    endtask

    function automatic bit dac_consistent();
        int n;
        n = 0;
        for (int i = 0; i < 15; i++) n += t[i];
        return (t == 15'((1 << n) - 1)) && (code == 10'(64 * n + b)) && (rail_lo == (code == 0))
               && (rail_hi == (code == 1023));
    endfunction

    // the equations again: accumulator, P, sigma-delta and ladder
    int r_acc, r_sd, r_sd2, r_c2, r_code, r_level, r_dwell, r_same, r_max, r_settle;
    bit r_acq, r_seen, r_last;

    function automatic int clampi(input int v);
        return v < 0 ? 0 : v > ACC_MAX ? ACC_MAX : v;
    endfunction

    task automatic ref_restart();
        r_level = (start == 2'd0) ? 7 : 0;
        r_acq = (start == 2'd0);
        r_settle = (start == 2'd0) ? 32 : 0;
        r_dwell = 0; r_same = 0; r_seen = 0; r_last = 0;
    endtask

    task automatic ref_reset();
        r_acc = 512 << 12; r_sd = 0; r_sd2 = 0; r_c2 = 0; r_code = 512;
        ref_restart();
    endtask

    task automatic ref_edge();
        int s, p, x, sum, sum2;
        bit step_on, rev, up, drop;
        step_on = run && start != 2'd2 && !restart && r_settle == 0;
        s = (r_level == 0) ? 4 * k : 4096 >> (7 - r_level);
        p = (r_level == 0) ? 0 : r_acq ? 2 * s : 8 * s;
        if (load) begin
            r_acc = (load_val << 12) | (load_frac << 4);
            r_sd = 0; r_sd2 = 0; r_c2 = 0;
            r_code = load_val;
        end else begin
            if (step_on) r_acc = clampi(dn ? r_acc - s : r_acc + s);
            x = step_on ? clampi(dn ? r_acc - p : r_acc + p) : r_acc;
            sum = r_sd + (x & 4095);
            r_sd = sum & 4095;
            sum2 = r_sd2 + r_sd;
            r_sd2 = sum2 & 4095;
            r_code = (x >> 12) + (sum >> 12) + (sum2 >> 12) - r_c2;
            r_c2 = sum2 >> 12;
            if (r_code > 1023) r_code = 1023;
            if (r_code < 0) r_code = 0;
        end
        if (!run || load || restart) begin
            ref_restart();
        end else if (r_settle != 0) begin
            if (start != 2'd2) r_settle--;
        end else if (step_on) begin
            rev = r_seen && (dn != r_last);
            r_max = (r_level == 0 && !r_acq) ? 63 : 31;
            up = (start < 2) && !rev && r_same == r_max && r_level != (r_acq ? 7 : 5);
            drop = (start < 2) && rev && r_level != 0 && (!r_acq || r_dwell >= 8);
            r_seen = 1; r_last = dn;
            if (up || drop) begin
                if (drop && r_level == 1) r_acq = 0;
                r_level += up ? 1 : -1;
                r_dwell = 0; r_same = 0;
            end else begin
                if (r_dwell != 8) r_dwell++;
                r_same = rev ? 1 : (r_same == r_max ? r_max : r_same + 1);
            end
        end
    endtask

    // one edge of the design and of the equations, compared after it
    task automatic step(input string what);
        ref_edge();
        cycle();
        check($sformatf("%s: acc %0d/%0d code %0d/%0d level %0d/%0d", what, acc, r_acc, code, r_code,
                        level, r_level),
              acc == 22'(r_acc) && code == 10'(r_code) && level == 3'(r_level) && acq == r_acq
              && dac_consistent());
    endtask

    task automatic preset(input int v, input int f);
        load = 1'b1; load_val = 10'(v); load_frac = 8'(f);
        step("preset");
        load = 1'b0;
    endtask

    int unsigned rng = 32'd20240611;
    function automatic int unsigned rand32();
        rng ^= rng << 13;
        rng ^= rng >> 17;
        rng ^= rng << 5;
        return rng;
    endfunction

    int c0, f0, sum, ipart, frac, n, lv0, code0;
    int unsigned st;
    bit ok;

    initial begin
        c0 = checks; f0 = failures;
        ref_reset();
        repeat (2) cycle();
        rst_n = 1'b1;
        check("reset to mid code, ladder at its top", acc == (512 << 12) && code == 512 && t == 15'h00FF
              && b == 0 && level == 7 && acq && dac_consistent());
        group("reset: D = 512, ladder at level 7", c0, f0);

        // acquisition: the ramp of 1 LSB with P = 2, halving at reversals after 8 cycles
        c0 = checks; f0 = failures;
        start = 2'd0; preset(500, 0);
        run = 1'b1; dn = 1'b1;
        for (int i = 0; i < 32; i++) begin
            dn = ~dn;
            step("hold");
        end
        check($sformatf("acquisition holds 32 cycles first (%0d)", code), code == 500 && acc == (500 << 12) && level == 7);
        dn = 1'b0;
        step("first step");
        check($sformatf("level 7: one step of 1 LSB with P = 2 (code %0d)", code), code == 503 && acc == (501 << 12));
        repeat (9) step("ramp up");
        check($sformatf("ramp: 10 LSB in 10 cycles, code 512 (%0d)", code), code == 512 && level == 7);
        dn = 1'b1; step("reversal after 10 cycles");
        check("reversal after 8 or more cycles: level 6", level == 6 && acq);
        dn = 1'b0; step("reversal after 1 cycle");
        check("reversal before 8 cycles at a level: level stays 6", level == 6);
        for (int i = 0; i < 60; i++) begin
            dn = ((i / 9) % 2 == 0);
            step("down the ladder");
        end
        check($sformatf("reversals every 9 cycles reach the bottom (level %0d, acq %0d)", level, acq),
              level == 0 && !acq);
        group("acquisition ramp and halving", c0, f0);

        // tracking: 64 equal decisions leave the bottom, 32 raise each level above, up to 5; a reversal drops one
        c0 = checks; f0 = failures;
        dn = 1'b0; step("a reversal at the bottom");
        dn = 1'b1;
        for (int i = 0; i < 63; i++) step("tracking, equal decisions");
        check("63 equal decisions: still level 0", level == 0);
        step("64th equal decision");
        check($sformatf("64 equal decisions: level 1 (%0d)", level), level == 1 && !acq);
        for (int i = 0; i < 31; i++) step("tracking at level 1");
        check("31 more at level 1: still level 1", level == 1);
        step("32nd at level 1");
        check($sformatf("32 equal decisions at level 1: level 2 (%0d)", level), level == 2);
        for (int i = 0; i < 32 * 6; i++) step("tracking, a long run");
        check($sformatf("a long run stops at level 5, (2, 1/4) (%0d)", level), level == 5);
        code0 = code;
        lv0 = acc;
        step("at the top");
        check($sformatf("level 5 steps 1/4 LSB (%0d)", lv0 - acc), lv0 - acc == 1024);
        dn = 1'b0; step("reversal");
        check("a reversal drops one level", level == 4);
        dn = 1'b1; step("reversal");
        check("each reversal drops one, with no wait", level == 3);
        repeat (4) begin dn = ~dn; step("dither"); end
        check("dither returns to the bottom", level == 0);
        group("tracking ladder: leave the bottom at 64, raise at 32, top (2, 1/4), drop at reversal", c0, f0);

        // the other starts
        c0 = checks; f0 = failures;
        run = 1'b0; start = 2'd1; step("stopped");
        run = 1'b1;
        check("start 1: bottom level, tracking", level == 0 && !acq);
        preset(700, 0);
        dn = 1'b0;
        repeat (512) step("start 1, k = 2");
        check($sformatf("start 1 climbs on a long run (%0d)", level), level == 5);
        start = 2'd2; restart = 1'b1; step("restart into hold"); restart = 1'b0;
        lv0 = acc;
        repeat (50) begin dn = ~dn; step("hold"); end
        check("start 2 holds the accumulator", acc == lv0 && level == 0);
        start = 2'd3; k = 4'd15; restart = 1'b1; step("restart into flat"); restart = 1'b0;
        lv0 = acc; dn = 1'b0;
        repeat (200) step("flat");
        check($sformatf("start 3: 15/1024 LSB a cycle, no rise (%0d, level %0d)", acc - lv0, level),
              acc - lv0 == 200 * 60 && level == 0);
        start = 2'd0; k = 4'd2; restart = 1'b1; step("restart into acquisition"); restart = 1'b0;
        check("a restart puts the ladder at its start", level == 7 && acq);
        preset(300, 0);
        check("a preset keeps the start level", level == 7 && acq);
        group("starts: tracking, hold, flat; restart", c0, f0);

        // saturation at both rails, with P
        c0 = checks; f0 = failures;
        start = 2'd1; restart = 1'b1; step("restart"); restart = 1'b0;
        preset(1020, 0); dn = 1'b0;
        repeat (1200) step("to the top");
        check("saturates at the top", acc == 22'(ACC_MAX) && code == 1023 && rail_hi && t == 15'h7FFF);
        preset(3, 0); dn = 1'b1;
        repeat (1200) step("to the bottom");
        check("saturates at the bottom", acc == 0 && code == 0 && rail_lo && t == 0);
        group("saturation at 0 and 1023 + 4095/4096", c0, f0);

        // preset with fraction, then the sigma-delta's mean over 4096 cycles (hold)
        c0 = checks; f0 = failures;
        run = 1'b1; start = 2'd2; restart = 1'b1; step("hold"); restart = 1'b0;
        for (int i = 0; i < 20; i++) begin
            ipart = 1 + (rand32() % 1021);
            frac = rand32() % 256;
            if (i == 0) frac = 1;
            if (i == 1) frac = 255;
            if (i == 2) frac = 0;
            preset(ipart, frac);
            check($sformatf("preset %0d + %0d/256: D = %0d at once", ipart, frac, code),
                  acc == 22'((ipart << 12) | (frac << 4)) && code == 10'(ipart));
            sum = 0; ok = 1'b1;
            for (int c = 0; c < 4096; c++) begin
                cycle();
                sum += code;
                ok &= (code >= ipart - 1 && code <= ipart + 2) && dac_consistent();
            end
            ref_reset(); r_acc = acc;
            check($sformatf("D in %0d - 1 .. %0d + 2", ipart, ipart), ok);
            check($sformatf("mean of D = %0d + %0d/256 (sum %0d)", ipart, frac, sum),
                  sum >= 4096 * ipart + 16 * frac - 1 && sum <= 4096 * ipart + 16 * frac + 1);
        end
        group("FRAC preset and MASH 1-1 mean, within 1/4096 (20 fractions)", c0, f0);

        // thermometer decode
        c0 = checks; f0 = failures;
        for (int m = 0; m < 16; m++) begin
            preset(64 * m + 21 * (m % 3), 0);
            ok = 1'b1;
            for (int i = 0; i < 15; i++) ok &= (t[i] == (m > i));
            check($sformatf("MSB %0d", m), ok && dac_consistent());
        end
        group("thermometer t_i = (D[9:6] > i)", c0, f0);

        // random stimulus against the equations
        c0 = checks; f0 = failures;
        rst_n = 1'b0; run = 1'b0; start = 2'd0; ref_reset(); cycle(); rst_n = 1'b1;
        for (int c = 0; c < 20000; c++) begin
            st = rand32();
            if (st[2:0] == 0) dn = ~dn;               // runs of about 8
            if (st[12:3] == 0) start = 2'(st >> 13);
            restart = (st[22:15] == 0);
            k = (st[26:23] == 0) ? 4'(st >> 27) : k;
            run = !(st[31:28] == 0 && st[1]);
            load = (st[27:18] == 1);
            load_val = 10'(rand32()); load_frac = 8'(rand32());
            step($sformatf("random cycle %0d", c));
        end
        load = 1'b0; restart = 1'b0;
        group("20000 random cycles against the equations", c0, f0);

        $display("tb_hk_integ: checks = %0d failures = %0d", checks, failures);
        $finish(0);
    end
endmodule
