// run.py: include rtl/tests
`timescale 1ns / 1ps

module tb_hk_reset;
    // with the reset held low from time zero and fb and cmp never moving, every output is still known
    logic        clk_ref = 1'b0, rst_n = 1'b0, fb = 1'b0, early = 1'b0, cmp = 1'b0;
    logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
    logic [3:0]  paddr = '0;
    logic [7:0]  pwdata = '0;
    logic [7:0]  prdata, p_prdata;
    logic        pready, pslverr, bias_en, prop_en, div_s, dcd_clk, lock, lol, vco_byp;
    logic        p_pready, p_pslverr, clkout, p_lock, p_lol;
    logic [3:0]  band;
    logic [14:0] dac_t;
    logic [5:0]  dac_b;
    logic [1:0]  div_p;
    logic [7:0]  dcc;

    hk_ctrl dut (.*);

    hk_pll pll (
        .clk_ref, .rst_n, .psel, .penable, .pwrite, .paddr, .pwdata,
        .prdata(p_prdata), .pready(p_pready), .pslverr(p_pslverr), .clkout, .lock(p_lock), .lol(p_lol)
    );

    always #10 clk_ref = ~clk_ref;

    int checks = 0, failures = 0;

    wire [72:0] ctrl_out = {prdata, pready, pslverr, bias_en, prop_en, band, dac_t, dac_b, div_p, div_s,
                            dcc, dcd_clk, lock, lol, vco_byp};
    wire [11:0] pll_out = {p_prdata, p_pready, p_pslverr, p_lock, p_lol};

    int unsigned rng = 32'd1;   // tb_checks.svh's stream, unused here
    `include "tb_checks.svh"

    // x or z on any bit: the reduction xor is x
    task automatic known(input string when);
        check($sformatf("hk_ctrl outputs known %s: %b", when, ctrl_out), ^ctrl_out !== 1'bx);
        check($sformatf("hk_pll outputs known %s: %b", when, pll_out), ^pll_out !== 1'bx);
    endtask

    initial begin
        repeat (2) @(posedge clk_ref);
        #1;
        known("after two reset edges");
        rst_n = 1'b1;
        for (int c = 0; c < 200; c++) begin
            @(posedge clk_ref);
            #1;
            known($sformatf("cycle %0d after reset", c));
        end
        // every address read once
        for (int a = 0; a < 16; a++) begin
            psel = 1'b1; paddr = 4'(a);
            #1;
            known($sformatf("reading %h", a));
            @(posedge clk_ref); #1;
        end
        psel = 1'b0;
        $display("outputs known after reset, 200 cycles and 16 reads: %0d checks, %0d failures: %s",
                 checks, failures, failures == 0 ? "passed" : "failed");
        $display("tb_hk_reset: checks = %0d failures = %0d", checks, failures);
        $finish(0);
    end
endmodule
