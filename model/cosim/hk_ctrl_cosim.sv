`timescale 1ps / 1ps

module hk_ctrl_cosim (
    input  wire        clk_ref,
    input  wire        rst_n,
    input  wire        fb,
    input  wire        early,
    input  wire        cmp,
    output wire        bias_en,
    output wire        prop_en,
    output wire [3:0]  band,
    output wire [14:0] dac_t,
    output wire [5:0]  dac_b,
    output wire [1:0]  div_p,
    output wire        div_s,
    output wire [7:0]  dcc,
    output wire        dcd_clk,
    output wire        lock,
    output wire        lol,
    output wire        vco_byp,
    output wire [2:0]  lvl
);
    // simulation only: the co-simulation wrapper of doc/interfaces.md
    localparam integer BOOT_HALF = 10;      // ps: 50 GHz boot clock, only while boot = 1
    localparam integer BOOT_WAIT_MAX = 256; // boot cycles allowed for the bias wait

    reg        boot = 1'b1, bclk = 1'b0, brst_n = 1'b0, bhold = 1'b0;
    reg        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
    reg  [3:0] paddr = 4'h0;
    reg  [7:0] pwdata = 8'h00;
    wire [7:0] prdata;
    wire       pready, pslverr;
    integer    n_writes = 0, n_refused = 0, n;
    reg  [7:0] ctrl_val = 8'h0E, gear_val;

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

    assign lvl = u_ctrl.u_integ.level;

`include "hk_apb_tasks.svh"

    // a pause of the boot clock (the logic sees no edge), between two writes
    task boot_pause(input integer d);
        begin
            bhold = 1'b1;
            #d;
            bhold = 1'b0;
        end
    endtask

`define HK_WRITE(a, d) apb_write(a, d);
`define HK_DELAY(d) boot_pause(d);

    task init_writes;
        begin
`include "hk_ctrl_init.vh"
        end
    endtask

    // boot clock: runs only while boot = 1
    initial begin
        while (boot) begin
            #BOOT_HALF if (!bhold) bclk = ~bclk;
        end
    end

    initial begin
        repeat (2) @(posedge bclk);
        #1 brst_n = 1'b1;
        init_writes;
        if (ctrl_val[0] && !ctrl_val[1] && !ctrl_val[4]) begin
            apb_read(4'h6, gear_val);
            apb_write(4'h6, {gear_val[7:6], 2'b10, gear_val[3:0]});   // hold while the bias wait runs out
            n = 0;
            while (!prop_en && n < BOOT_WAIT_MAX) begin
                @(posedge clk); #1;
                n = n + 1;
            end
            if (!prop_en)
                $display("hk_ctrl_cosim: ERROR prop_en not set within %0d boot cycles", BOOT_WAIT_MAX);
            apb_write(4'h6, gear_val);
            @(posedge clk); #1;                            // the ladder restarts on this edge
            n_writes = n_writes - 2;                       // the wrapper's own, not the bench's
        end
        @(negedge bclk);
        while (clk_ref !== 1'b0) @(clk_ref);
        boot = 1'b0;
        $display("hk_ctrl_cosim: boot done at %0d ps, %0d writes, %0d refused", $time, n_writes,
                 n_refused);
    end

    // after a reset by the bench, the same writes again, now on clk_ref
    always @(posedge rst_n) begin
        if (!boot) begin
            init_writes;
            $display("hk_ctrl_cosim: writes repeated after reset at %0d ps", $time);
        end
    end
endmodule
