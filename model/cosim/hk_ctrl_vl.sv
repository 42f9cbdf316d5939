`timescale 1ps / 1ps

module hk_ctrl_vl (
    input  wire [4:0]  din,
    output wire [15:0] dctl,
    output wire [28:0] ddac,
    output wire [9:0]  dcode
);
    // simulation only: hk_ctrl for ngspice's Verilator shim, which takes vectors of 32 bits or fewer
    // and keeps one input and few outputs in a known order; the boot reads hk_ctrl_init.mem at run
    // time, so that one build serves every deck of a run
    localparam integer BOOT_HALF = 10;
    localparam integer BOOT_WAIT_MAX = 256;
    localparam integer NINIT = 32;

    wire clk_ref = din[4], rst_n = din[3], fb = din[2], early = din[1], cmp = din[0];

    reg        boot = 1'b1, bclk = 1'b0, brst_n = 1'b0, bhold = 1'b0;
    reg        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
    reg  [3:0] paddr = 4'h0;
    reg  [7:0] pwdata = 8'h00;
    wire [7:0] prdata;
    wire       pready, pslverr;
    integer    n_writes = 0, n_refused = 0, n, i;
    reg  [7:0] ctrl_val = 8'h0E, gear_val;
    // op[31:28]: 1 write (addr [11:8], data [7:0]), 2 pause of [27:0] ps, 0 end
    reg  [31:0] init [0:NINIT-1];

    wire        bias_en, prop_en, div_s, dcd_clk, lock, lol, vco_byp;
    wire [3:0]  band;
    wire [14:0] dac_t;
    wire [5:0]  dac_b;
    wire [1:0]  div_p;
    wire [7:0]  dcc;
    wire [2:0]  lvl;

    wire clk  = boot ? bclk : clk_ref;
    wire rstn = boot ? brst_n : rst_n;

    hk_ctrl u_ctrl (
        .clk_ref(clk), .rst_n(rstn), .fb(fb), .early(early), .cmp(cmp),
        .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr), .pwdata(pwdata),
        .prdata(prdata), .pready(pready), .pslverr(pslverr),
        .bias_en(bias_en), .prop_en(prop_en), .band(band), .dac_t(dac_t), .dac_b(dac_b),
        .div_p(div_p), .div_s(div_s), .dcc(dcc), .dcd_clk(dcd_clk), .lock(lock), .lol(lol),
        .vco_byp(vco_byp)
    );

    assign lvl  = u_ctrl.u_integ.level;
    assign dctl = {bias_en, prop_en, band, lock, lol, vco_byp, lvl, div_p, div_s, dcd_clk};
    assign ddac = {dac_t, dac_b, dcc};
    // the code the DAC's cells spell, 64 a unary cell and the binary ones: a deck needs 10 bridges for
    // it where the cells need 21, and each bridged output costs the analog solver a branch
    wire [3:0]  n_t = 4'(dac_t[0]) + 4'(dac_t[1]) + 4'(dac_t[2]) + 4'(dac_t[3]) + 4'(dac_t[4]) + 4'(dac_t[5])
                      + 4'(dac_t[6]) + 4'(dac_t[7]) + 4'(dac_t[8]) + 4'(dac_t[9]) + 4'(dac_t[10]) + 4'(dac_t[11])
                      + 4'(dac_t[12]) + 4'(dac_t[13]) + 4'(dac_t[14]);
    assign dcode = {n_t, dac_b};

`include "hk_apb_tasks.svh"

    task init_writes;
        integer j;
        reg done;
        begin
            done = 1'b0;
            for (j = 0; j < NINIT; j = j + 1) begin
                if (!done) begin
                    case (init[j][31:28])
                        4'd1: apb_write(init[j][11:8], init[j][7:0]);
                        4'd2: begin
                            bhold = 1'b1;
                            #(init[j][27:0]);
                            bhold = 1'b0;
                        end
                        default: done = 1'b1;
                    endcase
                end
            end
        end
    endtask

    initial begin
        while (boot) begin
            #BOOT_HALF if (!bhold) bclk = ~bclk;
        end
    end

    initial begin
        for (i = 0; i < NINIT; i = i + 1) init[i] = 32'd0;
        $readmemh("hk_ctrl_init.mem", init);
        repeat (2) @(posedge bclk);
        #1 brst_n = 1'b1;
        init_writes;
        if (ctrl_val[0] && !ctrl_val[1] && !ctrl_val[4]) begin
            apb_read(4'h6, gear_val);
            apb_write(4'h6, {gear_val[7:6], 2'b10, gear_val[3:0]});
            n = 0;
            while (!prop_en && n < BOOT_WAIT_MAX) begin
                @(posedge clk); #1;
                n = n + 1;
            end
            if (!prop_en)
                $display("hk_ctrl_vl: ERROR prop_en not set within %0d boot cycles", BOOT_WAIT_MAX);
            apb_write(4'h6, gear_val);
            @(posedge clk); #1;
            n_writes = n_writes - 2;
        end
        @(negedge bclk);
        while (clk_ref != 1'b0) @(clk_ref);
        boot = 1'b0;
        $display("hk_ctrl_vl: boot done at %0d ps, %0d writes, %0d refused", $time, n_writes, n_refused);
    end

    always @(posedge rst_n) begin
        if (!boot) begin
            init_writes;
            $display("hk_ctrl_vl: writes repeated after reset at %0d ps", $time);
        end
    end
endmodule
