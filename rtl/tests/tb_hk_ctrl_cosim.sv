// run.py: sources model/cosim/hk_ctrl_cosim.sv
// run.py: include tests/cases/cosim model/cosim
`timescale 1ps / 1ps

module tb_hk_ctrl_cosim;
    reg         clk_ref = 1'b0, rst_n = 1'b1, fb = 1'b0, early = 1'b1, cmp = 1'b0;
    wire        bias_en, prop_en, div_s, dcd_clk, lock, lol, vco_byp;
    wire [2:0]  lvl;
    wire [3:0]  band;
    wire [14:0] dac_t;
    wire [5:0]  dac_b;
    wire [1:0]  div_p;
    wire [7:0]  dcc;

    hk_ctrl_cosim dut (.*);

    int checks = 0, failures = 0, edges = 0, n, code0;

    initial begin
        #10000;                                   // first rising edge at 10 ns, then 50 MHz
        forever begin
            clk_ref = 1'b1; #10000;
            clk_ref = 1'b0; #10000;
        end
    end

    always @(posedge dut.clk) if (!dut.boot) edges++;

    task automatic check(input string what, input bit good);
        checks++;
        if (!good) begin
            failures++;
            $display("  FAIL %s", what);
        end
    endtask

    function automatic int code();
        int m;
        m = 0;
        for (int i = 0; i < 15; i++) m += dac_t[i];
        return 64 * m + dac_b;
    endfunction

    task automatic ref_cycles(input int c);
        repeat (c) @(posedge clk_ref);
        #5000;                                    // look 5 ns after the edge
    endtask

    initial begin
        #9000;                                    // 9 ns: before the first reference edge
        check($sformatf("boot done before the first ref edge (boot %0d)", dut.boot), dut.boot === 1'b0);
        check($sformatf("9 writes, 1 refused (%0d, %0d)", dut.n_writes, dut.n_refused),
              dut.n_writes == 9 && dut.n_refused == 1);
        check("NDIV 11 kept after the refused 9", div_p === 2'd0 && div_s === 1'b1);
        check("band 3, dcc 0x55", band === 4'd3 && dcc === 8'h55);
        // the sigma-delta dithers the fraction from the preset on: the code within 776 .. 779
        check($sformatf("code preset to 777 with no boot step (%0d)", code()), code() >= 776 && code() <= 779);
        check($sformatf("accumulator preset to 777 + 1/4 (%0d)", dut.u_ctrl.acc),
              dut.u_ctrl.acc == (777 << 12) + 1024);
        check("running at hand-over", bias_en === 1'b1 && prop_en === 1'b1);
        check("GEAR restored after the bias wait", dut.u_ctrl.start == 2'd0 && dut.u_ctrl.k == 4'd2);
        check("lock, lol, dcd_clk, vco_byp low; ladder at its top", lock === 0 && lol === 0 && dcd_clk === 0
              && vco_byp === 0 && lvl === 3'd7);

        ref_cycles(1);
        check("no extra edge at hand-over", edges == 1);
        // early = 1 at t = 0 and after: the ladder's top holds 32 edges, then 1 LSB a cycle with P = 2
        // (codes from cosim.ladder_codes)
        check($sformatf("first ref edge: the hold (%0d)", dut.u_ctrl.acc), dut.u_ctrl.acc == (777 << 12) + 1024);
        ref_cycles(41);
        check($sformatf("42 ref edges: 767 + 1/4 (%0d)", dut.u_ctrl.acc),
              dut.u_ctrl.acc == (767 << 12) + 1024 && edges == 42);
        early = 1'b0;
        ref_cycles(11);                           // eleven edges up, the first a reversal
        check($sformatf("early = 0: back up to 773 + 1/4 (%0d), level 6 (%0d)", dut.u_ctrl.acc, lvl),
              dut.u_ctrl.acc == (773 << 12) + 1024 && lvl == 3'd6);

        // a reset by the bench, then the same writes on clk_ref
        rst_n = 1'b0;
        ref_cycles(3);
        check("reset: defaults", code() == 512 && band === 4'd8 && bias_en === 0 && dcc === 8'h80);
        rst_n = 1'b1;
        n = 0;
        while (!bias_en && n < 100) begin ref_cycles(1); n++; end
        check($sformatf("writes repeated on clk_ref in %0d cycles (9 writes, 3 cycles each)", n),
              n >= 25 && n <= 29);
        check("registers again", band === 4'd3 && dcc === 8'h55 && div_p === 2'd0 && div_s === 1'b1
              && dut.u_ctrl.acc == (777 << 12) + 1024);
        check("two refused in all", dut.n_refused == 2);
        n = 0;
        while (!prop_en && n < 100) begin ref_cycles(1); n++; end
        check($sformatf("bias wait on clk_ref: %0d cycles", n), n >= 63 && n <= 66);
        code0 = dut.u_ctrl.acc;
        ref_cycles(38);
        check($sformatf("running again: the preset, the hold, then the ramp up (%0d -> %0d)", code0, dut.u_ctrl.acc),
              code0 == (777 << 12) + 1024 && dut.u_ctrl.acc == (782 << 12) + 1024);

        $display("tb_hk_ctrl_cosim: checks = %0d failures = %0d", checks, failures);
        $finish(0);
    end
endmodule
