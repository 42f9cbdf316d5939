module hk_sync (
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic       fb,
    input  logic       arm,          // bias on: fb can run
    output logic       rst_fb_n,     // fb's domain is cleared at once while arm is low, released on fb
    output logic [7:0] fb_cnt,       // fb's rising edges, binary, in clk_ref's domain
    input  logic       cmp,          // hk_dcd's decision, set by dcd_clk's edge
    output logic       cmp_s         // cmp after two flops
);
    // fb's domain
    logic       r1;
    logic [7:0] bin, gray;

    // cleared by a flop of clk_ref's domain, not by rst_n itself: that flop falls out of the unknown
    // state on the first reset edge, which a reset held low from time zero never gives
    always_ff @(posedge fb or negedge arm) begin
        if (!arm) {rst_fb_n, r1} <= 2'b00;
        else        {rst_fb_n, r1} <= {r1, 1'b1};
    end

    // Gray code: one bit changes an edge, so a sample taken mid-change is the old or the new count
    always_ff @(posedge fb or negedge rst_fb_n) begin
        if (!rst_fb_n) begin
            bin  <= '0;
            gray <= '0;
        end else begin
            bin  <= bin + 8'd1;
            gray <= (bin + 8'd1) ^ ((bin + 8'd1) >> 1);
        end
    end

    // clk_ref's domain
    logic [7:0] g1, g2, b_n;

    always_ff @(posedge clk_ref) begin
        if (!rst_n) begin
            g1     <= '0;
            g2     <= '0;
            fb_cnt <= '0;
        end else begin
            g1     <= gray;
            g2     <= g1;
            fb_cnt <= b_n;
        end
    end

    // the latch behind cmp can resolve late on a duty at its threshold
    logic c1;

    always_ff @(posedge clk_ref) begin
        if (!rst_n) {c1, cmp_s} <= 2'b00;
        else        {c1, cmp_s} <= {cmp, c1};
    end

    for (genvar i = 0; i < 8; i++) begin : g_bin
        assign b_n[i] = ^(g2 >> i);
    end
endmodule
