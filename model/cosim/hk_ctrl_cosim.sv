// hk_ctrl_cosim: hk_ctrl inside ngspice's d_cosim (Icarus Verilog through ivlng), for the loop,
// model and dcc benches. Simulation only; never synthesised.
//
// d_cosim maps the top module's ports in declaration order, inputs first, then outputs; a vector
// port's most significant bit comes first. So the deck's two vectors are:
//   in  (5):  clk_ref rst_n fb early cmp
//   out (45): bias_en prop_en band3..band0 t14..t0 b5..b0 p1 p0 s d7..d0 dcd_clk lock lol vco_byp
//             lvl2..lvl0
// lvl is the ladder level inside hk_integ (0 = tracking bottom), by a hierarchical reference: it is
// not a port of hk_ctrl.
//
// Register set-up. The bench writes, into its run folder, hk_ctrl_init.vh: one line per APB write,
//     `HK_WRITE(4'h1, 8'd16)        // NDIV 16
// in the order they are to be made (model/cosim/cosim.py, write_init(), does it from a dict). The
// wrapper makes them as real APB3 transfers on hk_ctrl's port, in a boot phase at t = 0 clocked
// by its own 50 GHz boot clock, so that a warm start (architecture R1: band, DAC and DCC codes
// through the override registers, tracking gear) is in place before the reference's first edge:
//   1. two boot cycles of reset;
//   2. the writes of hk_ctrl_init.vh, in order; a refused write (pslverr) is reported on stdout
//      as "hk_ctrl_cosim: ERROR write ... refused" and counted;
//   3. if CTRL was left enabled, without auto band and not in open loop: GEAR is read, its start
//      set to hold, the bias wait runs out on the boot clock until prop_en = 1, and GEAR is written
//      back; so the integral path takes no step during the boot, and it starts from the preset
//      code, its ladder at the GEAR start, on the first ref edge. With auto band the calibration
//      counts fb, so the bias wait and the searches run on clk_ref;
//   A line `HK_DELAY(ps) in hk_ctrl_init.vh stops the boot clock for that long between two writes
//   (the logic holds its state; the analog deck runs on), so that a bench can let the VCO settle
//   open loop and then close the loop by writing CTRL (model/cosim/cosim.py, close_after_ps);
//   4. hand-over to clk_ref and rst_n once clk_ref is low (no extra edge). It prints
//      "hk_ctrl_cosim: boot done at <t> ps, <n> writes, <e> refused".
// The boot lasts 60 ps per write plus about 1.5 ns (the 64-cycle bias wait): under 3 ns for ten
// writes. The deck's reference must stay low until then (its first rising edge at 5 ns or later),
// and rst_n must be high when the boot ends, else the registers are reset again. Each later rising
// edge of rst_n (a reset by the bench) is followed by the same writes, on clk_ref, as firmware would.
//
// Compile (into the run folder RUN, the wrapper first so that its timescale covers the rtl files;
// the include path is the run folder, where hk_ctrl_init.vh is):
//     iverilog -g2012 -s hk_ctrl_cosim -I RUN -o RUN/hk_ctrl_cosim.vvp \
//         model/cosim/hk_ctrl_cosim.sv rtl/*.sv
// and in the deck, run with RUN as ngspice's working directory:
//     .model hk_logic d_cosim simulation="ivlng" sim_args=["hk_ctrl_cosim.vvp"] delay=10p
// (model/cosim/cosim.py, compile(), and smoke.sp beside this file).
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

    // APB3 write: setup phase, access phase; signals change 1 ps after an edge of clk
    task apb_write(input [3:0] a, input [7:0] d);
        begin
            @(posedge clk); #1;
            psel = 1'b1; penable = 1'b0; pwrite = 1'b1; paddr = a; pwdata = d;
            @(posedge clk); #1;
            penable = 1'b1;
            #1;
            n_writes = n_writes + 1;
            if (pslverr) begin
                n_refused = n_refused + 1;
                $display("hk_ctrl_cosim: ERROR write %h <- %h refused (pslverr)", a, d);
            end else if (a == 4'h0) begin
                ctrl_val = d;
            end
            @(posedge clk); #1;
            psel = 1'b0; penable = 1'b0; pwrite = 1'b0;
        end
    endtask

    task apb_read(input [3:0] a, output [7:0] d);
        begin
            @(posedge clk); #1;
            psel = 1'b1; penable = 1'b0; pwrite = 1'b0; paddr = a;
            @(posedge clk); #1;
            penable = 1'b1;
            #1;
            d = prdata;
            @(posedge clk); #1;
            psel = 1'b0; penable = 1'b0;
        end
    endtask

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
