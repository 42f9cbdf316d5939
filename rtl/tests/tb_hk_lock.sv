// run.py: include rtl/tests
`timescale 1ns / 1ps

module tb_hk_lock;
    // the lock rule of architecture section 6 and the design review, R22
    logic       clk = 1'b0, fb = 1'b0, rst_n = 1'b0, rst_fb_n = 1'b0, active = 1'b0;
    logic [7:0] fb_cnt = '0;
    logic       dn = 1'b0, acq = 1'b0;
    logic [2:0] level = '0;
    logic [9:0] code = 10'd512;
    logic       lock, lock_ref, loss;

    hk_lock dut (.*);

    always #10 clk = ~clk;
    // fb at ref's rate, a quarter period behind, so that the watchdog sees ref
    initial begin
        #5;
        forever #10 fb = ~fb;
    end

    int checks = 0, failures = 0;
    int unsigned rng = 32'h1d872b41;

    `include "tb_checks.svh"

    // stimulus: decisions by pattern, and faults of count, ladder and rail
    localparam int P_RUNS = 0, P_AR1 = 1, P_SPLIT = 2, P_SCATTER = 3, P_SLEW = 4;
    int   pattern, run_min, run_max, n_major, n_minor;
    int   fb_extra;            // fb edges a window beyond 32 (negative: fewer)
    int   lvl_at;              // a window's cycle at which level reads lvl, -1 never
    logic [2:0] lvl;
    int   run_left;
    real  a_ar, x_ar;
    logic cur;

    // the old rule, read from the same decisions: a run of 16 within a window; and windows with
    // fewer than 4 of a sign
    int   w_run, w_max_run, old_bad, windows, w_early, few;
    logic cur_last;
    logic [30:0] late_at;

    function automatic real gauss();
        real s;
        s = 0.0;
        for (int i = 0; i < 12; i++) s += (rand32() % 65536) / 65536.0;
        return s - 6.0;
    endfunction

    function automatic logic decide(input int w_cyc);
        int pos;
        case (pattern)
            P_RUNS: begin
                // alternating runs of run_min to run_max equal decisions
                if (run_left == 0) begin
                    cur = ~cur;
                    run_left = run_min + int'(rand32() % (run_max - run_min + 1));
                end
                run_left--;
                return cur;
            end
            P_SLEW: begin
                // early runs of run_min to run_max between late runs of 1 to 3
                if (run_left == 0) begin
                    cur = ~cur;
                    run_left = cur ? run_min + int'(rand32() % (run_max - run_min + 1)) : 1 + int'(rand32() % 3);
                end
                run_left--;
                return cur;
            end
            P_AR1: begin
                // phase error of white FM high-passed by the proportional path, time constant 1/(1 - a)
                x_ar = a_ar * x_ar + gauss();
                return x_ar < 0.0;
            end
            P_SPLIT:
                // n_major early then n_minor late, the late run away from the window's last cycle
                return !(w_cyc >= 8 && w_cyc < 8 + n_minor);
            default: begin
                // n_minor late decisions at random places among the first 31, the rest early
                if (w_cyc == 0) begin
                    late_at = '0;
                    for (int i = 0; i < n_minor; i++) begin
                        do pos = int'(rand32() % 31); while (late_at[pos]);
                        late_at[pos] = 1'b1;
                    end
                end
                return !(w_cyc < 31 && late_at[w_cyc]);
            end
        endcase
    endfunction

    // one reference cycle: inputs set 1 ns after an edge, taken at the next
    task automatic cycle(input int w_cyc);
        dn = decide(w_cyc);
        level = (w_cyc == lvl_at) ? lvl : 3'd0;
        fb_cnt = fb_cnt + 8'd1;
        if (w_cyc == 5 && fb_extra > 0) fb_cnt = fb_cnt + 8'(fb_extra);
        if (w_cyc == 5 && fb_extra < 0) fb_cnt = fb_cnt - 8'(-fb_extra);
        w_run = (w_cyc == 0 || dn != cur_last) ? 1 : w_run + 1;
        if (w_run > w_max_run) w_max_run = w_run;
        cur_last = dn;
        w_early += dn;
        if (w_cyc == 31) begin
            windows++;
            if (w_max_run >= 16) old_bad++;
            if (w_early < 4 || w_early > 28) few++;
            w_max_run = 0;
            w_early = 0;
        end
        @(posedge clk);
        #1;
    endtask

    task automatic defaults();
        pattern = P_RUNS; run_min = 12; run_max = 20; n_major = 28; n_minor = 4;
        fb_extra = 0; lvl_at = -1; lvl = 3'd0; acq = 1'b0; code = 10'd512;
        run_left = 0; cur = 1'b0; a_ar = 1.0 - 1.0 / 12.0; x_ar = 0.0;
    endtask

    // the loop closes; run n windows; the cycle (from closing) at which lock rose, -1 none, and
    // whether it fell again
    task automatic close_and_run(input int n, output int lock_at, output bit fell);
        active = 1'b0;
        repeat (2) @(posedge clk);
        #1;
        active = 1'b1;                // the first cycle's inputs come with it
        w_run = 0; w_max_run = 0; old_bad = 0; windows = 0; cur_last = 1'b0; w_early = 0; few = 0;
        lock_at = -1;
        fell = 1'b0;
        for (int c = 0; c < 32 * n; c++) begin
            cycle(c % 32);
            if (lock && lock_at < 0) lock_at = c + 1;
            if (!lock && lock_at >= 0) fell = 1'b1;
            if (loss) fell = 1'b1;
        end
    endtask

    int c0, f0, at;
    bit fell;
    int off_bad[5] = '{2, -2, 3, -3, 8};
    int off_ok[2] = '{1, -1};
    int d_bad[4] = '{0, 31, 992, 1023};
    int d_ok[2] = '{32, 991};

    initial begin
        defaults();
        repeat (3) @(posedge clk);
        #1;
        rst_n = 1'b1;
        rst_fb_n = 1'b1;

        // a healthy loop whose decisions come in runs of 12 to 20: each sign at least 12 times in
        // every window of 32, and most windows hold a run of 16 or more, which the old rule refused
        c0 = checks; f0 = failures;
        defaults();
        close_and_run(64, at, fell);
        $display("    runs of 12 to 20: lock at cycle %0d; %0d of %0d windows hold a run of 16 or more",
                 at, old_bad, windows);
        check("the stimulus holds runs of 16 or more in most windows", old_bad > windows / 2);
        check("lock at the fourth window's end", at == 128);
        check("lock held, no loss, over 64 windows", !fell);
        group("healthy loop, runs of 12 to 20: lock", c0, f0);

        // runs of 16 to 20 only: a run of 16 or more in every window
        c0 = checks; f0 = failures;
        defaults();
        run_min = 16;
        close_and_run(64, at, fell);
        $display("    runs of 16 to 20: lock at cycle %0d; %0d of %0d windows hold a run of 16 or more",
                 at, old_bad, windows);
        check("the stimulus holds a run of 16 or more in every window", old_bad == windows);
        check("lock at the fourth window's end", at == 128);
        check("lock held, no loss, over 64 windows", !fell);
        group("healthy loop, runs of 16 to 20: lock", c0, f0);

        // the model's noise: a phase error with a 12-cycle time constant, signs drawn from it
        c0 = checks; f0 = failures;
        defaults();
        pattern = P_AR1;
        close_and_run(128, at, fell);
        $display("    phase error, 12-cycle time constant: lock at cycle %0d; of %0d windows %0d hold a run of 16 or more, %0d fewer than 4 of a sign",
                 at, windows, old_bad, few);
        check("lock within 64 windows", at > 0 && at <= 64 * 32);
        group("healthy loop, 12-cycle correlated noise: lock", c0, f0);

        // each sign 4 times is enough: a run of 28 and one of 4 in each window
        c0 = checks; f0 = failures;
        defaults();
        pattern = P_SPLIT; n_minor = 4;
        close_and_run(16, at, fell);
        check("28 early and 4 late in each window: lock at the fourth window's end", at == 128);
        group("the sign count's edge: 28 and 4 lock", c0, f0);

        // a slewing loop: one sign more than 28 times in every window
        c0 = checks; f0 = failures;
        defaults();
        pattern = P_SPLIT; n_minor = 3;
        close_and_run(64, at, fell);
        check("29 early and a run of 3 late in each window: no lock over 64 windows", at < 0);
        defaults();
        pattern = P_SCATTER;
        for (int m = 0; m < 4; m++) begin
            n_minor = m;
            close_and_run(64, at, fell);
            check($sformatf("%0d late decisions scattered in each window: no lock over 64 windows", m), at < 0);
        end
        defaults();
        pattern = P_SLEW; run_min = 29; run_max = 40;
        close_and_run(64, at, fell);
        check("early runs of 29 to 40 between late runs of 1 to 3: no lock over 64 windows", at < 0);
        group("slewing loop: no lock", c0, f0);

        // the count: fb two edges off in each window refuses lock; one off is the counter's read
        c0 = checks; f0 = failures;
        foreach (off_bad[i]) begin
            defaults();
            fb_extra = off_bad[i];
            close_and_run(64, at, fell);
            check($sformatf("fb %+0d edges a window: no lock", fb_extra), at < 0);
        end
        foreach (off_ok[i]) begin
            defaults();
            fb_extra = off_ok[i];
            close_and_run(16, at, fell);
            check($sformatf("fb %+0d edge a window: lock", fb_extra), at == 128);
        end
        group("count error of 2 or more: no lock", c0, f0);

        // the ladder off its bottom, or acquiring, for one cycle of each window
        c0 = checks; f0 = failures;
        for (int l = 1; l < 8; l++) begin
            defaults();
            lvl_at = 17; lvl = 3'(l);
            close_and_run(64, at, fell);
            check($sformatf("level %0d one cycle a window: no lock", l), at < 0);
        end
        defaults();
        acq = 1'b1;
        close_and_run(64, at, fell);
        check("acquiring: no lock", at < 0);
        group("ladder off its bottom, acquisition: no lock", c0, f0);

        // the rail margin: D within 32..991
        c0 = checks; f0 = failures;
        foreach (d_bad[i]) begin
            defaults();
            code = 10'(d_bad[i]);
            close_and_run(64, at, fell);
            check($sformatf("D = %0d: no lock", code), at < 0);
        end
        foreach (d_ok[i]) begin
            defaults();
            code = 10'(d_ok[i]);
            close_and_run(16, at, fell);
            check($sformatf("D = %0d: lock", code), at == 128);
        end
        group("rail margin: no lock outside 32..991", c0, f0);

        $display("tb_hk_lock: checks = %0d failures = %0d", checks, failures);
        $finish(0);
    end
endmodule
