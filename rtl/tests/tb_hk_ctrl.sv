`timescale 1ns / 1ps

module tb_hk_ctrl;
    logic        clk_ref = 1'b0, rst_n = 1'b0, fb = 1'b0, early = 1'b0, cmp = 1'b0;
    logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
    logic [3:0]  paddr = '0;
    logic [7:0]  pwdata = '0;
    logic [7:0]  prdata;
    logic        pready, pslverr;
    logic        bias_en, prop_en;
    logic [3:0]  band;
    logic [14:0] dac_t;
    logic [5:0]  dac_b;
    logic [1:0]  div_p;
    logic        div_s;
    logic [7:0]  dcc;
    logic        dcd_clk, lock, lol, vco_byp;

    hk_ctrl dut (.*);

    always #10 clk_ref = ~clk_ref;         // 50 MHz; only the cycle count matters

    localparam logic [3:0] CTRL = 4'h0, NDIV = 4'h1, BAND = 4'h2, DACH = 4'h3, DACL = 4'h4,
                           DCC = 4'h5, GEAR = 4'h6, STATUS = 4'h7, BANDRB = 4'h8, CODEH = 4'h9,
                           CODEL = 4'hA, DCCRB = 4'hB, FRAC = 4'hC, LADDER = 4'hD, ID = 4'hF;

    int checks = 0, failures = 0;
    logic err, ok;
    logic [7:0] rd, rd2;
    int c0, f0, code0, n;

    task automatic cycle();
        @(posedge clk_ref);
        #1;
    endtask

    task automatic check(input string what, input bit good);
        checks++;
        if (!good) begin
            failures++;
            if (failures < 30) $display("  FAIL %s", what);
        end
    endtask

    task automatic group(input string name, input int c0, input int f0);
        $display("%-44s checks %4d  failures %0d", name, checks - c0, failures - f0);
    endtask

    // APB3 write: setup cycle, then access; pslverr and pready are sampled in the access phase
    task automatic apb_write(input logic [3:0] a, input logic [7:0] d, output logic slverr);
        psel = 1'b1; penable = 1'b0; pwrite = 1'b1; paddr = a; pwdata = d;
        cycle();
        penable = 1'b1;
        #1;
        slverr = pslverr;
        check($sformatf("pready in write access to %h", a), pready === 1'b1);
        cycle();
        psel = 1'b0; penable = 1'b0; pwrite = 1'b0;
        #1;
        check($sformatf("pslverr only in the access phase (%h)", a), pslverr === 1'b0);
    endtask

    task automatic apb_read(input logic [3:0] a, output logic [7:0] d);
        psel = 1'b1; penable = 1'b0; pwrite = 1'b0; paddr = a;
        cycle();
        penable = 1'b1;
        #1;
        d = prdata;
        check($sformatf("pready in read access to %h", a), pready === 1'b1);
        check($sformatf("no pslverr on a read of %h", a), pslverr === 1'b0);
        cycle();
        psel = 1'b0; penable = 1'b0;
    endtask

    function automatic int dac_code();
        int m;
        m = 0;
        for (int i = 0; i < 15; i++) m += dac_t[i];
        return 64 * m + dac_b;
    endfunction

    // DACL write, then one edge: the accumulator takes the preset on the edge after the access
    task automatic dac_write(input int v);
        logic e;
        apb_write(DACH, 8'(v >> 8), e);
        apb_write(DACL, 8'(v), e);
        cycle();
    endtask

    task automatic expect_reg(input logic [3:0] a, input logic [7:0] v, input string what);
        logic [7:0] r;
        apb_read(a, r);
        check($sformatf("%s: read %h, expected %h", what, r, v), r === v);
    endtask

    initial begin
        // reset values
        c0 = checks; f0 = failures;
        repeat (3) cycle();
        rst_n = 1'b1;
        cycle();
        expect_reg(CTRL, 8'h0E, "CTRL reset");
        expect_reg(NDIV, 8'd16, "NDIV reset");
        expect_reg(BAND, 8'd8, "BAND reset");
        expect_reg(DACH, 8'd2, "DACH reset");
        expect_reg(DACL, 8'd0, "DACL reset");
        expect_reg(DCC, 8'h80, "DCC reset");
        expect_reg(GEAR, 8'h02, "GEAR reset");
        expect_reg(FRAC, 8'h00, "FRAC reset");
        expect_reg(LADDER, 8'h07, "LADDER reset: the top");
        expect_reg(STATUS, 8'h00, "STATUS reset");
        expect_reg(BANDRB, 8'd8, "BANDRB reset");
        expect_reg(CODEH, 8'd2, "CODEH reset");
        expect_reg(CODEL, 8'd0, "CODEL reset");
        expect_reg(DCCRB, 8'h80, "DCCRB reset");
        expect_reg(ID, 8'h12, "ID");
        expect_reg(4'hE, 8'h00, "unused address reads 0");
        check("outputs after reset", bias_en === 0 && prop_en === 0 && band === 8 && dac_code() == 512
              && dac_t === 15'h00FF && div_p === 3 && div_s === 0 && dcc === 8'h80 && dcd_clk === 0
              && lock === 0 && lol === 0 && vco_byp === 0 && pready === 1 && pslverr === 0 && prdata === 0);
        group("reset values and outputs", c0, f0);

        // NDIV: 10..16 accepted and decoded, everything else refused
        c0 = checks; f0 = failures;
        for (n = 10; n <= 16; n++) begin
            apb_write(NDIV, 8'(n), err);
            check($sformatf("NDIV %0d accepted", n), err === 1'b0);
            expect_reg(NDIV, 8'(n), "NDIV read-back");
            check($sformatf("N = %0d: div_p %0d div_s %0d", n, div_p, div_s),
                  div_p == n / 2 - 5 && div_s == n % 2 && 2 * (5 + div_p) + div_s == n);
        end
        apb_write(NDIV, 8'd13, err);
        for (int i = 0; i < 9; i++) begin
            logic [7:0] bad;
            bad = (i == 0) ? 8'd0 : (i == 1) ? 8'd9 : (i == 2) ? 8'd17 : (i == 3) ? 8'd26 :
                  (i == 4) ? 8'd32 : (i == 5) ? 8'd42 : (i == 6) ? 8'd128 : (i == 7) ? 8'd255 : 8'd1;
            apb_write(NDIV, bad, err);
            check($sformatf("NDIV %0d refused with pslverr", bad), err === 1'b1);
            expect_reg(NDIV, 8'd13, $sformatf("NDIV unchanged after %0d", bad));
            check("divider unchanged", div_p == 1 && div_s == 1);
        end
        group("NDIV 10..16 accepted, others refused (pslverr)", c0, f0);

        // read-only and unused addresses refuse writes and keep their value
        c0 = checks; f0 = failures;
        for (int a = 7; a < 16; a++) begin
            if (a == 12) continue;
            apb_write(4'(a), 8'h5A, err);
            check($sformatf("write to read-only %h refused", a), err === 1'b1);
        end
        expect_reg(ID, 8'h12, "ID after a write");
        expect_reg(LADDER, 8'h07, "LADDER after a write");
        expect_reg(STATUS, 8'h00, "STATUS after a write");
        expect_reg(BANDRB, 8'd8, "BANDRB after a write");
        expect_reg(DCCRB, 8'h80, "DCCRB after a write");
        group("writes to read-only addresses refused", c0, f0);

        // read/write registers, read-back of what is applied
        c0 = checks; f0 = failures;
        apb_write(CTRL, 8'h00, err);                 // auto band off: band from the register
        for (int v = 0; v < 16; v++) begin
            apb_write(BAND, 8'(v), err);
            check("BAND accepted", err === 0);
            check($sformatf("band output %0d", v), band == v);
            expect_reg(BANDRB, 8'(v), "BANDRB");
            expect_reg(BAND, 8'(v), "BAND");
        end
        for (int v = 0; v < 256; v += 37) begin
            apb_write(DCC, 8'(v), err);
            check($sformatf("dcc output %0d: not before the edge after the access", v), err === 0 && dcc != v);
            cycle();
            check($sformatf("dcc output %0d", v), dcc == v);
            expect_reg(DCCRB, 8'(v), "DCCRB");
        end
        apb_write(GEAR, 8'h13, err);
        expect_reg(GEAR, 8'h13, "GEAR start 1, k 3");
        apb_write(GEAR, 8'hFE, err);
        expect_reg(GEAR, 8'h3E, "GEAR reserved bits 7:6 read 0");
        apb_write(FRAC, 8'hA5, err);
        check("FRAC accepted", err === 0);
        expect_reg(FRAC, 8'hA5, "FRAC");
        apb_write(FRAC, 8'h00, err);
        apb_write(CTRL, 8'hFF, err);
        expect_reg(CTRL, 8'h1F, "CTRL reserved bits read 0");
        apb_write(CTRL, 8'h00, err);
        expect_reg(CTRL, 8'h00, "CTRL cleared");
        group("BAND, DCC, GEAR, CTRL written and read back", c0, f0);

        // DAC override: DACH waits for DACL, DACL presets the code
        c0 = checks; f0 = failures;
        apb_write(DACH, 8'h03, err);
        check("DACH alone does not move the code", dac_code() == 512);
        apb_write(DACL, 8'hFF, err);
        check("the preset lands one edge after the access", dac_code() == 512);
        cycle();
        check("DACL commits 1023", dac_code() == 1023 && dac_t === 15'h7FFF && dac_b === 6'd63);
        expect_reg(DACH, 8'h03, "DACH");
        expect_reg(DACL, 8'hFF, "DACL");
        for (int v = 0; v < 1024; v += 89) begin
            dac_write(v);
            check($sformatf("preset %0d: code %0d", v, dac_code()), dac_code() == v);
            apb_read(CODEH, rd);
            apb_read(CODEL, rd2);
            check($sformatf("CODEH/CODEL read %0d", v), {rd[1:0], rd2} == 10'(v) && rd[7:2] == 0);
        end
        group("DAC override, preset and code read-back", c0, f0);

        // enable: bias with the bypass closed, 64-cycle wait, then prop_en and the ladder
        c0 = checks; f0 = failures;
        dac_write(512);
        apb_write(GEAR, 8'h02, err);                 // the acquisition ladder from its top, k 2
        early = 1'b1;
        apb_write(CTRL, 8'h01, err);
        check("bias_en on the edge after the CTRL write", bias_en === 0 && vco_byp === 0);
        cycle();
        check("bias_en and vco_byp one cycle after enable", bias_en === 1 && vco_byp === 1 && prop_en === 0);
        n = 0;
        while (!prop_en && n < 200) begin
            check("code holds and the bypass is closed in the bias wait", dac_code() == 512 && vco_byp === 1);
            cycle(); n++;
        end
        check($sformatf("prop_en after %0d cycles (64 to 66)", n), n >= 64 && n <= 66);
        check("bypass open with prop_en", vco_byp === 0);
        apb_read(STATUS, rd);
        check($sformatf("STATUS loop closed: %h", rd), rd == 8'h4C);
        expect_reg(LADDER, 8'h07, "LADDER: the top while ramping");
        code0 = dac_code();
        repeat (24) cycle();
        check($sformatf("acquisition holds 32 cycles first (%0d -> %0d)", code0, dac_code()), dac_code() == code0);
        repeat (8) cycle();
        code0 = dac_code();
        repeat (10) cycle();
        check($sformatf("early = 1: 1 LSB a cycle and P = 2 down (%0d -> %0d)", code0, dac_code()),
              dac_code() == code0 - 10 && code0 < 512 - 2);
        code0 = dac_code();
        // set in the cycle's first half, early is seen on the next rising edge
        early = 1'b0;
        cycle();
        check($sformatf("early taken on the falling edge: a reversal at once (%0d -> %0d)", code0, dac_code()),
              dac_code() == code0 + 5);
        expect_reg(LADDER, 8'h06, "LADDER: one level down at a reversal");
        // set just after the falling edge, it waits a cycle
        // (the accumulator, not the code: the sigma-delta moves the code by one either way)
        @(negedge clk_ref); #1; early = 1'b1;
        n = dut.acc;
        @(posedge clk_ref); #1;
        check($sformatf("early changed after the falling edge: not yet seen (%0d -> %0d)", n, dut.acc),
              dut.acc > n);
        n = dut.acc;
        @(posedge clk_ref); #1;
        check($sformatf("seen one edge later (%0d -> %0d)", n, dut.acc), dut.acc < n);
        group("enable, bypass, bias wait, early on the falling edge", c0, f0);

        // GEAR starts, FRAC preset
        c0 = checks; f0 = failures;
        apb_write(GEAR, 8'h12, err);                 // tracking from the bottom, k 2
        expect_reg(LADDER, 8'h00, "LADDER: a GEAR write restarts the ladder at its start");
        dac_write(600);
        code0 = dac_code();
        early = 1'b0;
        repeat (31) cycle();
        check($sformatf("tracking: 2/1024 LSB a cycle (%0d -> %0d)", code0, dac_code()), dac_code() == code0);
        repeat (29) cycle();
        expect_reg(LADDER, 8'h00, "LADDER: still at the bottom after some 60 equal decisions");
        repeat (2) cycle();
        expect_reg(LADDER, 8'h01, "LADDER: one level up after 64 equal decisions");
        apb_write(GEAR, 8'h20, err);                 // hold
        apb_write(FRAC, 8'h80, err);
        dac_write(600);
        n = 0;
        for (int c = 0; c < 64; c++) begin cycle(); n += dac_code(); end
        check($sformatf("FRAC 0x80 with DAC 600: mean 600.5 (sum %0d)", n), n == 64 * 600 + 32);
        early = 1'b1;
        repeat (20) cycle();
        check("hold: no step", dac_code() == 600 || dac_code() == 601);
        apb_write(FRAC, 8'h00, err);
        dac_write(600);
        apb_write(GEAR, 8'h3F, err);                 // flat tracking, k 15, no rise
        early = 1'b0;
        repeat (200) cycle();
        expect_reg(LADDER, 8'h00, "LADDER: flat tracking never rises");
        check($sformatf("flat: 200 x 15/1024 LSB (%0d)", dac_code()), dac_code() == 602 || dac_code() == 603);
        group("GEAR start modes, FRAC preset, LADDER read-back", c0, f0);

        // open loop, then disable
        c0 = checks; f0 = failures;
        apb_write(CTRL, 8'h11, err);
        repeat (2) cycle();
        check("open loop: prop_en low, bias on", prop_en === 0 && bias_en === 1 && vco_byp === 0);
        dac_write(300);
        early = 1'b0;
        repeat (50) cycle();
        check($sformatf("open loop: code = override 300 (%0d)", dac_code()), dac_code() == 300);
        dac_write(301);
        check("open loop: code follows the register", dac_code() == 301);
        apb_write(CTRL, 8'h00, err);
        repeat (2) cycle();
        check("disabled: bias_en and prop_en low", bias_en === 0 && prop_en === 0);
        expect_reg(STATUS, 8'h00, "STATUS off");
        check("lock, lol, dcd_clk stay 0", lock === 0 && lol === 0 && dcd_clk === 0);
        // a reset returns every register to its reset value
        apb_write(NDIV, 8'd10, err);
        rst_n = 1'b0; repeat (2) cycle(); rst_n = 1'b1; cycle();
        expect_reg(NDIV, 8'd16, "NDIV after reset");
        check("code after reset", dac_code() == 512);
        group("open loop, disable, reset", c0, f0);

        $display("tb_hk_ctrl: checks = %0d failures = %0d", checks, failures);
        $finish(0);
    end
endmodule
