`timescale 1ps / 1ps

module hk_dcc_cosim (
    input  wire       clk_ref,
    input  wire       rst_n,
    input  wire       run,
    input  wire       cmp,
    output wire [7:0] dcc,
    output wire       dcd_clk,
    output wire       srch
);
    // simulation only: hk_dcc and cmp's synchroniser for the dcc bench, with DCC on (no bypass) and
    // the reset code 128; srch is high while the binary search runs (a hierarchical reference)
    wire cmp_s;

    hk_sync u_sync (
        .clk_ref(clk_ref), .rst_n(rst_n), .fb(1'b0), .arm(1'b0), .rst_fb_n(), .fb_cnt(), .cmp(cmp),
        .cmp_s(cmp_s)
    );
    hk_dcc u_dcc (
        .clk(clk_ref), .rst_n(rst_n), .byp(1'b0), .run(run), .cmp_s(cmp_s), .ovr(8'd128),
        .dcc(dcc), .dcd_clk(dcd_clk)
    );

    assign srch = (u_dcc.state == 3'd1);
endmodule
