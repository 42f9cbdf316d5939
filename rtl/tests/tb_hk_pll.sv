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
    int fb_edges = 0;
    always @(posedge dut.fb) fb_edges++;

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
        repeat (n) begin
            @(posedge clk_ref);
            lost |= !lock || lol;
        end
        #1000;
        check($sformatf("%s: lock held, lol 0 for %0d cycles", what, n), !lost);
        check($sformatf("%s: %0d fb edges in %0d cycles", what, fb_edges - e0, n),
              fb_edges - e0 >= n - 1 && fb_edges - e0 <= n + 1);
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

    initial begin
        lock_from_reset(16, 1'b0, 0.0);
        lock_from_reset(10, 1'b0, 0.0);
        lock_from_reset(16, 1'b1, 76.0);
        lock_from_reset(16, 1'b1, -76.0);
        lock_from_reset(10, 1'b1, 76.0);
        lock_from_reset(10, 1'b1, -76.0);

        $display("tb_hk_pll: checks = %0d failures = %0d", checks, failures);
        $finish(0);
    end
endmodule
