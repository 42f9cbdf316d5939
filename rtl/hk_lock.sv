module hk_lock (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       fb,
    input  logic       rst_fb_n,
    input  logic       active,       // loop closed
    input  logic [7:0] fb_cnt,
    input  logic       dn,           // the BBPD's decision, as the accumulator takes it
    input  logic [2:0] level,
    input  logic       acq,
    input  logic [9:0] code,
    output logic       lock,
    output logic       lock_ref,     // lock as clk_ref's domain sees it, for the status register
    output logic       loss          // one cycle: lock was lost
);
    localparam int WIN = 32, WINS = 4, MIN_SIGN = 4, MARGIN = 32;
    localparam int LOSS_WIN = 64, RAIL_CYC = 16, TOP_CYC = 256;
    localparam int WD_DEAD = 16, WD_ALIVE = 16;

    // watchdog, in fb's domain: ref divided by 8, seen through two flops. A toggle at ref's own
    // rate aliases: fb runs at ref's rate, and with their edges together it can read one value for
    // many cycles (doc/notes/rtl-watchdog-alias.md)
    logic       t1, t2, t3, dead_fb;
    logic [2:0] div8;
    logic [4:0] wd;
    logic [3:0] alive;
    wire        tog = div8[2];

    always_ff @(posedge clk) begin
        if (!rst_n) div8 <= '0;
        else        div8 <= div8 + 3'd1;
    end

    always_ff @(posedge fb or negedge rst_fb_n) begin
        if (!rst_fb_n) begin
            {t1, t2, t3} <= 3'b000;
            wd <= '0; alive <= '0; dead_fb <= 1'b0;
        end else begin
            {t1, t2, t3} <= {tog, t1, t2};
            if (t2 != t3) wd <= '0;
            else if (wd != 5'(WD_DEAD)) wd <= wd + 5'd1;
            if (wd == 5'(WD_DEAD)) begin
                dead_fb <= 1'b1;
                alive   <= '0;
            end else if (dead_fb) begin
                // held until ref has toggled for 16 fb cycles, so that clk_ref's side sees it
                alive <= alive + 4'd1;
                if (alive == 4'(WD_ALIVE - 1)) dead_fb <= 1'b0;
            end
        end
    end

    // clk_ref's domain
    logic       d1, dead;
    logic [7:0] fb_prev, delta;
    logic [4:0] cyc;
    logic [6:0] cnt32;
    logic [7:0] cnt64;
    logic       half;
    logic [2:0] n_early, n_late, good;
    logic       ok_win, lock_q;
    logic [4:0] rail_n;
    logic [8:0] top_n;
    logic       cnt_ok, sign_ok, win_good, loss_cnt, loss_n;

    assign delta = fb_cnt - fb_prev;

    always_ff @(posedge clk) begin
        if (!rst_n) {d1, dead} <= 2'b00;
        else        {d1, dead} <= {dead_fb, d1};
    end

    assign cnt_ok   = (cnt32 + 7'(delta) >= 7'(WIN - 1)) && (cnt32 + 7'(delta) <= 7'(WIN + 1));
    assign sign_ok  = (n_early >= 3'(MIN_SIGN)) && (n_late >= 3'(MIN_SIGN));
    assign win_good = ok_win && cnt_ok && sign_ok;
    assign loss_cnt = half && (cyc == 5'(WIN - 1))
                      && ((cnt64 + 8'(delta) >= 8'(LOSS_WIN + 2)) || (cnt64 + 8'(delta) <= 8'(LOSS_WIN - 2)));
    assign loss_n   = lock_q && (loss_cnt || rail_n == 5'(RAIL_CYC) || top_n == 9'(TOP_CYC) || dead);

    always_ff @(posedge clk) begin
        if (!rst_n) fb_prev <= '0;
        else        fb_prev <= fb_cnt;
    end

    always_ff @(posedge clk) begin
        if (!rst_n || !active) begin
            cyc <= '0; half <= 1'b0; cnt32 <= '0; cnt64 <= '0;
            n_early <= '0; n_late <= '0;
            ok_win <= 1'b1; good <= '0; lock_q <= 1'b0; loss <= 1'b0;
            rail_n <= '0; top_n <= '0;
        end else begin
            loss <= loss_n;
            cyc  <= cyc + 5'd1;
            if (dn && n_early != 3'(MIN_SIGN)) n_early <= n_early + 3'd1;
            if (!dn && n_late != 3'(MIN_SIGN)) n_late <= n_late + 3'd1;
            // no run limit: a healthy loop's decisions come in runs of 15 to 30 (R22), and each sign
            // 4 times in 32 already bounds a run to 28
            if (level != 3'd0 || acq || code < 10'(MARGIN) || code > 10'(1023 - MARGIN))
                ok_win <= 1'b0;
            rail_n <= (code == 10'd0 || code == 10'd1023) ? ((rail_n == 5'(RAIL_CYC)) ? rail_n : rail_n + 5'd1) : '0;
            top_n  <= (level == 3'd7) ? ((top_n == 9'(TOP_CYC)) ? top_n : top_n + 9'd1) : '0;
            cnt32 <= cnt32 + 7'(delta);
            cnt64 <= cnt64 + 8'(delta);
            if (cyc == 5'(WIN - 1)) begin
                // a window ends
                cnt32   <= '0;
                n_early <= '0;
                n_late  <= '0;
                ok_win  <= 1'b1;
                half    <= ~half;
                if (half) cnt64 <= '0;
                good <= win_good ? ((good == 3'(WINS)) ? good : good + 3'd1) : '0;
                if (win_good && good >= 3'(WINS - 1)) lock_q <= 1'b1;
            end
            if (loss_n) begin
                lock_q <= 1'b0;
                good   <= '0;
            end
        end
    end

    // the watchdog clears lock at once, without clk_ref
    assign lock = lock_q && !dead_fb;
    // a bus read samples the watchdog through d1 and dead, never fb's domain itself
    assign lock_ref = lock_q && !dead;
endmodule
