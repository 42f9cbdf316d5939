module hk_dcc (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       byp,          // DCC off or open loop: the code is the override register
    input  logic       run,          // locked, DCC on: a rise starts a search
    input  logic       cmp_s,        // hk_dcd's cmp through hk_sync: 1 when the duty is above 50 %
    input  logic [7:0] ovr,
    output logic [7:0] dcc,
    output logic       dcd_clk
);
    // a step: the code changes, hk_dcd's RC settles, one strobe, hk_sync's two flops, the decision.
    // hk_dcd's average settled with a time constant of ~34 ns at ss, 125 C (not the 8 ns of its
    // nominal poles): the settle falls from 8 cycles for the first, largest steps to 4 for the last;
    // 71 cycles, 1.42 us of the 1.5 us budget. There a step leaves up to about an LSB, which
    // tracking then takes out; at 8 ns it leaves none.
    localparam int SETTLE_TRACK = 13;     // cycles before the strobe
    localparam int PROBE = 64;            // parked: decisions toward the other code before one probe
    localparam logic [2:0] S_IDLE = 3'd0, S_SEARCH = 3'd1, S_TRACK = 3'd2, S_PARK = 3'd3,
                           S_PROBE = 3'd4, S_HOLD = 3'd5;

    logic [2:0] state;
    logic [4:0] t;
    logic [2:0] bitn;
    logic       last, last_ok;            // previous decision (1 down), valid
    logic       dir;                      // last move (1 down)
    logic       moved;
    logic [6:0] pc;
    logic       go, go_q;
    logic       strobe, decide, down, twice;
    logic [4:0] settle;

    always_comb begin
        if (state != S_SEARCH) settle = 5'(SETTLE_TRACK);
        else case (bitn)
            3'd7, 3'd6: settle = 5'd8;
            3'd5:       settle = 5'd7;
            3'd4:       settle = 5'd6;
            3'd3, 3'd2: settle = 5'd5;
            default:    settle = 5'd4;
        endcase
    end
    assign strobe = (state == S_SEARCH || state == S_TRACK || state == S_PARK || state == S_PROBE)
                    && t == settle - 5'd1;
    assign decide = t == settle + 5'd2;
    // cmp = 1: the high phase is too long, and a lower code shortens it (hk_dca)
    assign down   = cmp_s;
    assign go     = run && !byp;
    assign twice  = last_ok && last == down;

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            state <= S_IDLE; t <= '0; bitn <= 3'd7; dcc <= 8'd128; dcd_clk <= 1'b0;
            last <= 1'b0; last_ok <= 1'b0; dir <= 1'b0; moved <= 1'b0; pc <= '0; go_q <= 1'b0;
        end else begin
            go_q    <= go;
            dcd_clk <= strobe && go;
            t       <= t + 5'd1;
            if (byp) begin
                state <= S_IDLE;
                dcc   <= ovr;
            end else if (go && !go_q) begin
                state <= S_SEARCH; t <= '0; bitn <= 3'd7; dcc <= 8'd128;
                last_ok <= 1'b0; moved <= 1'b0; pc <= '0;
            end else if (!run) begin
                // lock lost: the code holds, no strobe; the next lock searches again
                if (state == S_IDLE) dcc <= ovr;
                else                 state <= S_HOLD;
            end else if (decide) begin
                t <= '0;
                case (state)
                    S_SEARCH: begin
                        if (down) dcc[bitn] <= 1'b0;
                        if (bitn == 3'd0) state <= S_TRACK;
                        else begin
                            dcc[bitn - 3'd1] <= 1'b1;
                            bitn <= bitn - 3'd1;
                        end
                    end
                    S_TRACK: begin
                        last <= down; last_ok <= 1'b1;
                        if (twice && !(down ? dcc == 8'd0 : dcc == 8'd255)) begin
                            dcc <= down ? dcc - 8'd1 : dcc + 8'd1;
                            dir <= down; moved <= 1'b1; last_ok <= 1'b0;
                            // back to the code just left: the edge lies between the two; park
                            if (moved && down != dir) begin
                                state <= S_PARK;
                                pc <= '0;
                            end
                        end
                    end
                    S_PARK: begin
                        // dir: the move that parked; toward the other code is !dir, which is
                        // what a parked code reads; only a run away from it is a drift
                        last <= down; last_ok <= 1'b1;
                        if (down != dir) begin
                            last_ok <= 1'b0;
                            if (pc == 7'(PROBE - 1)) begin
                                dcc <= down ? dcc - 8'd1 : dcc + 8'd1;
                                state <= S_PROBE;
                            end else pc <= pc + 7'd1;
                        end else if (twice && !(down ? dcc == 8'd0 : dcc == 8'd255)) begin
                            dcc <= down ? dcc - 8'd1 : dcc + 8'd1;
                            state <= S_TRACK; last_ok <= 1'b0;
                        end
                    end
                    S_PROBE: begin
                        // one decision on the other code: back at once, or a drift to follow
                        if (down == dir) begin
                            dcc <= down ? dcc - 8'd1 : dcc + 8'd1;
                            state <= S_PARK; pc <= '0; last_ok <= 1'b0;
                        end else begin
                            state <= S_TRACK; dir <= down; last <= down; last_ok <= 1'b1;
                        end
                    end
                    default: ;
                endcase
            end
        end
    end
endmodule
