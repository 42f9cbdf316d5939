`timescale 1ps / 1fs

module tb_hk_pll;
    logic       clk_ref = 1'b1, rst_n = 1'b0;
    logic       psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
    logic [3:0] paddr = '0;
    logic [7:0] pwdata = '0;
    logic [7:0] prdata;
    logic       pready, pslverr, clkout, lock, lol;

    hk_pll dut (.*);

    localparam logic [3:0] CTRL = 4'h0, NDIV = 4'h1, GEAR = 4'h6, STATUS = 4'h7, ID = 4'hF;
    localparam int LOCK_LIMIT = 2500;          // reference cycles from enable: 50 us, the row's 40 us and margin

    // reference: period, a one-off delay of one rising edge, and a stop (held low)
    real ref_per = 20000.0, step_ps = 0.0;
    bit  ref_run = 1'b1;
    initial forever begin
        #(ref_per / 2.0) clk_ref = 1'b0;
        #(ref_per / 2.0 + step_ps);
        step_ps = 0.0;
        while (!ref_run) #(ref_per);
        clk_ref = 1'b1;
    end

    int checks = 0, failures = 0;

    task automatic check(input string what, input bit ok);
        checks++;
        if (!ok) begin
            failures++;
            $display("  FAIL %s", what);
        end
    endtask

    task automatic cycles(input int n);
        repeat (n) @(posedge clk_ref);
        #1000;
    endtask

    task automatic apb_write(input logic [3:0] a, input logic [7:0] d, output logic err);
        @(posedge clk_ref); #1000;
        psel = 1'b1; penable = 1'b0; pwrite = 1'b1; paddr = a; pwdata = d;
        @(posedge clk_ref); #1000;
        penable = 1'b1;
        #1;
        err = pslverr;
        @(posedge clk_ref); #1000;
        psel = 1'b0; penable = 1'b0; pwrite = 1'b0;
    endtask

    task automatic apb_read(input logic [3:0] a, output logic [7:0] d);
        @(posedge clk_ref); #1000;
        psel = 1'b1; penable = 1'b0; pwrite = 1'b0; paddr = a;
        @(posedge clk_ref); #1000;
        penable = 1'b1;
        #1;
        d = prdata;
        @(posedge clk_ref); #1000;
        psel = 1'b0; penable = 1'b0;
    endtask

    // fb edges against ref edges over a count of reference cycles
    // and the phase of fb's rising edge against ref's, within half a period
    int fb_edges = 0;
    real t_ref = 0.0, ph_sum = 0.0, ph;
    int ph_n = 0;
    always @(posedge clk_ref) t_ref = $realtime;
    always @(posedge dut.fb) begin
        fb_edges++;
        ph = $realtime - t_ref;
        if (ph > ref_per / 2.0) ph = ph - ref_per;
        ph_sum += ph;
        ph_n++;
    end

    function automatic int code();
        return dut.u_ctrl.code;
    endfunction

    // the model's lock code in a band: f_law(band, D) = N f_ref, by bisection
    function automatic real lock_code(input int bd, input int n);
        real lo, hi, mid, target;
        lo = -200.0; hi = 1223.0;
        target = n * 1.0e12 / ref_per;
        repeat (40) begin
            mid = (lo + hi) / 2.0;
            if (dut.u_afe.f_law(bd, mid) < target) lo = mid;
            else hi = mid;
        end
        return (lo + hi) / 2.0;
    endfunction

    task automatic start(input int n, input real per);
        logic e;
        ref_per = per;
        ref_run = 1'b1;
        dut.vdd = 1.8;
        dut.u_afe.offset_lsb = 0.0;
        rst_n = 1'b0;
        cycles(3);
        rst_n = 1'b1;
        apb_write(NDIV, 8'(n), e);
        apb_write(CTRL, 8'h07, e);            // enable, auto band, relock on loss
    endtask

    // wait for calibration's end; with set_residual, move the model so that the lock code lies
    // residual LSB from the code calibration left
    task automatic after_cal(input int n, input bit set_residual, input real residual, output int cal_code,
                             output real res);
        int c;
        c = 0;
        while (dut.u_ctrl.state != 3'd4 && dut.u_ctrl.state != 3'd6 && c < LOCK_LIMIT) begin
            @(posedge clk_ref); c++;
        end
        #1000;
        cal_code = dut.u_ctrl.u_cal.code;
        res = lock_code(dut.u_ctrl.band, n) - cal_code;
        if (set_residual) begin
            dut.u_afe.offset_lsb = res - residual;
            res = residual;
        end
    endtask

    task automatic wait_lock(input int limit, output int c);
        c = 0;
        while (!lock && c < limit) begin
            @(posedge clk_ref); c++;
        end
        #1000;
    endtask

    // lock held with no loss and fb at N f_ref over n cycles
    task automatic hold(input string what, input int n);
        int e0;
        bit lost;
        e0 = fb_edges;
        lost = 1'b0;
        ph_sum = 0.0; ph_n = 0;
        repeat (n) begin
            @(posedge clk_ref);
            lost |= !lock || lol;
        end
        #1000;
        check($sformatf("%s: lock held, lol 0 for %0d cycles", what, n), !lost);
        check($sformatf("%s: %0d fb edges in %0d cycles", what, fb_edges - e0, n),
              fb_edges - e0 >= n - 1 && fb_edges - e0 <= n + 1);
        // the specification's static phase error: a lock on fb's falling edge reads about 10 ns
        check($sformatf("%s: fb's rising edge %.1f ps from ref's on average (100 at most)", what, ph_sum / ph_n),
              ph_n > 0 && ph_sum / ph_n <= 100.0 && ph_sum / ph_n >= -100.0);
    endtask

    int c, cal_code, c0, f0;
    real res;
    logic e;
    logic [7:0] rd;

    task automatic group(input string name, input int c0, input int f0);
        $display("%-60s checks %3d  failures %0d: %s", name, checks - c0, failures - f0,
                 failures == f0 ? "passed" : "failed");
    endtask

    task automatic lock_from_reset(input int n, input bit set_res, input real r);
        string how;
        how = "as calibrated";
        if (set_res) how = $sformatf("%+.0f LSB", r);
        c0 = checks; f0 = failures;
        start(n, 20000.0);
        after_cal(n, set_res, r, cal_code, res);
        check("calibration ends with the loop closed", dut.u_ctrl.state == 3'd4);
        wait_lock(LOCK_LIMIT, c);
        check($sformatf("N = %0d: lock (band %0d, code after calibration %0d, residual %+.1f LSB)",
                        n, dut.u_ctrl.band, cal_code, res), lock === 1'b1);
        $display("    N = %0d, residual %+.1f LSB: band %0d, calibration code %0d, lock %0d cycles after calibration, code %0d",
                 n, res, dut.u_ctrl.band, cal_code, c, code());
        apb_read(STATUS, rd);
        check($sformatf("STATUS %h: lock, no loss, loop closed, no calibration error", rd), rd == 8'h4D);
        hold($sformatf("N = %0d", n), 512);
        group($sformatf("lock from reset, N = %0d, residual %s", n, how), c0, f0);
    endtask

    task automatic lock_now(input int n);
        start(n, 20000.0);
        after_cal(n, 1'b0, 0.0, cal_code, res);
        wait_lock(LOCK_LIMIT, c);
        check($sformatf("N = %0d: locked before the case", n), lock === 1'b1);
    endtask

    // lol and lock watched over a count of reference cycles
    task automatic watch(input int n, output bit lol_seen, output bit unlock_seen);
        lol_seen = 1'b0;
        unlock_seen = 1'b0;
        repeat (n) begin
            @(posedge clk_ref);
            lol_seen |= lol;
            unlock_seen |= !lock;
        end
        #1000;
    endtask

    bit lol_seen, unlock_seen;
    int e0;

    initial begin
        lock_from_reset(16, 1'b0, 0.0);
        lock_from_reset(10, 1'b0, 0.0);
        lock_from_reset(16, 1'b1, 76.0);
        lock_from_reset(16, 1'b1, -76.0);
        lock_from_reset(10, 1'b1, 76.0);
        lock_from_reset(10, 1'b1, -76.0);

        // a target above the top band: N = 16 on a 100 MHz reference asks 1.6 GHz
        c0 = checks; f0 = failures;
        start(16, 10000.0);
        after_cal(16, 1'b0, 0.0, cal_code, res);
        apb_read(STATUS, rd);
        check($sformatf("STATUS %h: calibration error, state 6, no lock", rd), rd[7] && rd[6:4] == 3'd6 && !rd[0]);
        watch(512, lol_seen, unlock_seen);
        check("no lock after the failed calibration", !lock && unlock_seen);
        check($sformatf("calibration stopped at the top: band %0d", dut.u_ctrl.band), dut.u_ctrl.band == 4'd15);
        group("calibration that cannot succeed: STATUS[7], no lock", c0, f0);

        // an N change while locked: calibration again, lock at the new N
        c0 = checks; f0 = failures;
        lock_now(16);
        apb_write(NDIV, 8'd12, e);
        check("NDIV 12 accepted", !e);
        cycles(2);
        check("lock cleared by the new N", !lock);
        wait_lock(LOCK_LIMIT + 700, c);
        check($sformatf("relock at N = 12 in %0d cycles", c), lock === 1'b1);
        hold("N = 12", 256);
        group("N change while locked: relock", c0, f0);

        // the reference stops (held low): the watchdog clears lock; it returns: lock again
        c0 = checks; f0 = failures;
        lock_now(16);
        @(negedge clk_ref);
        ref_run = 1'b0;
        e0 = fb_edges;
        wait (fb_edges == e0 + 24);
        check($sformatf("watchdog: lock low within 24 fb edges of ref stopping"), lock === 1'b0);
        wait (fb_edges == e0 + 200);
        check("lock stays low while ref is away", lock === 1'b0);
        ref_run = 1'b1;
        cycles(40);
        check("loss of lock flagged when ref returns (sticky)", lol === 1'b1);
        wait_lock(LOCK_LIMIT + 700, c);
        check($sformatf("lock again after ref returned, %0d cycles", c), lock === 1'b1);
        group("reference stops and returns: watchdog, relock", c0, f0);

        // supply steps of +-5 % after lock (the front end's frequency moves by about 93 LSB): R19
        c0 = checks; f0 = failures;
        lock_now(16);
        dut.vdd = 1.89;
        watch(2048, lol_seen, unlock_seen);
        check($sformatf("+5 %%: lol stays 0 over 2048 cycles, code %0d", code()), !lol_seen && lock);
        dut.vdd = 1.8;
        watch(2048, lol_seen, unlock_seen);
        check($sformatf("back to 1.8 V: lol stays 0 over 2048 cycles, code %0d", code()), !lol_seen && lock);
        dut.vdd = 1.71;
        watch(2048, lol_seen, unlock_seen);
        check($sformatf("-5 %%: lol stays 0 over 2048 cycles, code %0d", code()), !lol_seen && lock);
        hold("after the supply steps", 256);
        group("supply step +-5 % after lock: lol stays 0 (R19)", c0, f0);

        // a 100 ps step of the reference's phase: R3
        c0 = checks; f0 = failures;
        lock_now(10);
        @(posedge clk_ref);
        step_ps = 100.0;
        watch(1024, lol_seen, unlock_seen);
        check("100 ps phase step: lol stays 0 and lock holds", !lol_seen && !unlock_seen);
        group("100 ps reference phase step: lol stays 0 (R3)", c0, f0);

        // refused writes change nothing and do not disturb the lock
        c0 = checks; f0 = failures;
        lock_now(14);
        apb_write(NDIV, 8'd9, e);
        check("NDIV 9 refused", e === 1'b1);
        apb_write(NDIV, 8'd17, e);
        check("NDIV 17 refused", e === 1'b1);
        apb_write(STATUS, 8'h00, e);
        check("STATUS write refused", e === 1'b1);
        apb_write(4'hD, 8'h00, e);
        check("LADDER write refused", e === 1'b1);
        apb_write(ID, 8'h00, e);
        check("ID write refused", e === 1'b1);
        apb_read(NDIV, rd);
        check($sformatf("NDIV still 14 (%0d)", rd), rd == 8'd14);
        apb_read(ID, rd);
        check($sformatf("ID still 0x12 (%h)", rd), rd == 8'h12);
        hold("after refused writes", 256);
        group("refused register writes", c0, f0);

        $display("tb_hk_pll: checks = %0d failures = %0d", checks, failures);
        $finish(0);
    end
endmodule
