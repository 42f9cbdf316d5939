module hk_seq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       auto_band,
    input  logic       open_loop,
    input  logic       relock,
    input  logic       ndiv_wr,
    input  logic       loss,
    input  logic       cal_dac_phase,
    input  logic       cal_done,
    input  logic       cal_err,
    output logic [2:0] state,
    output logic       bias_en,
    output logic       vco_byp,
    output logic       prop_en,
    output logic       cal_go,       // one cycle: calibration starts
    output logic       preset,       // one cycle: the accumulator takes the DAC and FRAC registers
    output logic       closed        // the integral path runs
);
    localparam int BIAS_WAIT = 64;            // hk_bias settles within 1 us
    localparam logic [2:0] S_OFF = 3'd0, S_BIAS = 3'd1, S_BAND = 3'd2, S_DAC = 3'd3, S_LOOP = 3'd4,
                           S_OPEN = 3'd5, S_ERR = 3'd6;

    logic [2:0] state_n;
    logic [5:0] wait_cnt;
    logic       bias_end;

    assign bias_end = (state == S_BIAS) && (wait_cnt == 6'(BIAS_WAIT - 1));

    always_comb begin
        state_n = state;
        case (state)
            S_OFF:  state_n = S_BIAS;
            S_BIAS: if (bias_end) state_n = open_loop ? S_OPEN : auto_band ? S_BAND : S_LOOP;
            S_BAND: state_n = cal_err ? S_ERR : cal_done ? S_LOOP : (cal_dac_phase ? S_DAC : S_BAND);
            S_DAC:  state_n = cal_err ? S_ERR : cal_done ? S_LOOP : S_DAC;
            S_LOOP: if (open_loop) state_n = S_OPEN;
                    else if (loss && relock) state_n = S_BIAS;
            S_OPEN: if (!open_loop) state_n = S_LOOP;
            default: ;                               // S_ERR: until enable falls or N changes
        endcase
        if (state != S_OFF && ndiv_wr) state_n = S_BIAS;
        if (!enable) state_n = S_OFF;
    end

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            state    <= S_OFF;
            wait_cnt <= '0;
            bias_en  <= 1'b0;
            vco_byp  <= 1'b0;
            prop_en  <= 1'b0;
            cal_go   <= 1'b0;
            preset   <= 1'b0;
        end else begin
            state    <= state_n;
            wait_cnt <= (state_n == S_BIAS && state == S_BIAS) ? wait_cnt + 6'd1 : '0;
            // each output from its own flop: no decode glitch into the front end
            bias_en  <= (state_n != S_OFF);
            vco_byp  <= (state_n == S_BIAS || state_n == S_BAND || state_n == S_DAC);
            prop_en  <= (state_n == S_LOOP);
            cal_go   <= bias_end && !open_loop && auto_band && enable && !ndiv_wr;
            preset   <= bias_end && !open_loop && !auto_band && enable && !ndiv_wr;
        end
    end

    assign closed = (state == S_LOOP);
endmodule
