module hk_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       go,          // start: band search, then DAC MSB search
    input  logic [7:0] fb_cnt,
    output logic       busy,
    output logic       dac_phase,   // 0 band search, 1 DAC MSB search
    output logic       done,        // one cycle: band and code hold the result
    output logic       err,         // one cycle: the search ended at a rail
    output logic [3:0] band,
    output logic [9:0] code,
    output logic       load         // preset the accumulator to code
);
    localparam int SETTLE = 8, COUNT = 64;
    localparam logic [7:0] TARGET = 8'd64;   // fb edges in 64 reference cycles at f = N f_ref

    logic [6:0] cyc;
    logic [1:0] bitn;                        // bit under trial, 3 down to 0
    logic [3:0] res, trial;
    logic [7:0] snap, count;
    logic       below;

    assign trial = res | (4'd1 << bitn);
    assign count = fb_cnt - snap;
    assign below = count < TARGET;

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            busy <= 1'b0; dac_phase <= 1'b0; done <= 1'b0; err <= 1'b0; load <= 1'b0;
            cyc <= '0; bitn <= 2'd3; res <= '0; snap <= '0;
            band <= 4'd8; code <= 10'd512;
        end else begin
            done <= 1'b0;
            err  <= 1'b0;
            load <= 1'b0;
            if (go) begin
                busy <= 1'b1; dac_phase <= 1'b0;
                bitn <= 2'd3; res <= '0; cyc <= '0;
                band <= 4'd8; code <= 10'd512; load <= 1'b1;
            end else if (busy) begin
                cyc <= cyc + 7'd1;
                if (cyc == 7'(SETTLE - 1))
                    snap <= fb_cnt;
                if (cyc == 7'(SETTLE + COUNT - 1)) begin
                    cyc <= '0;
                    if (below) res <= trial;
                    if (bitn != 2'd0) begin
                        bitn <= bitn - 2'd1;
                        // next trial: the kept bits and the next one down
                        if (!dac_phase) band <= (below ? trial : res) | (4'd1 << (bitn - 2'd1));
                        else begin
                            code <= {(below ? trial : res) | (4'd1 << (bitn - 2'd1)), 6'd0};
                            load <= 1'b1;
                        end
                    end else if (!dac_phase) begin
                        // the highest band that reads below the target at D = 512
                        band      <= below ? trial : res;
                        dac_phase <= 1'b1;
                        bitn      <= 2'd3;
                        res       <= '0;
                        code      <= 10'd512;
                        load      <= 1'b1;
                    end else begin
                        // the highest MSB that reads below, and half an MSB step
                        busy <= 1'b0;
                        code <= {(below ? trial : res), 6'd32};
                        load <= 1'b1;
                        if ((below ? trial : res) == 4'd15 || (below ? trial : res) == 4'd0) err <= 1'b1;
                        else done <= 1'b1;
                    end
                end
            end
        end
    end
endmodule
