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
    // simulation only: hk_dcc for the dcc bench, with DCC on (no bypass) and the reset code 128;
    // srch is high while the binary search runs (a hierarchical reference, not a port of hk_dcc)
    hk_dcc u_dcc (
        .clk(clk_ref), .rst_n(rst_n), .byp(1'b0), .run(run), .cmp(cmp), .ovr(8'd128),
        .dcc(dcc), .dcd_clk(dcd_clk)
    );

    assign srch = (u_dcc.state == 3'd1);
endmodule
