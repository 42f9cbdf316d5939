// hk_ctrl: the logic of haakclk (architecture section 6), clocked by the 50 MHz reference.
//
// Register map (APB3, paddr[3:0], 8-bit data; pready is always 1; pslverr marks a refused write,
// which leaves every register unchanged):
//
//   addr name    access reset  fields
//   0x0  CTRL    RW     0x0E   [0] enable  [1] auto band  [2] relock on loss  [3] DCC enable
//                              [4] open loop (band and DAC from the registers, proportional path
//                              off, integral path held at the DAC override); [7:5] read 0
//   0x1  NDIV    RW     16     N, 10..16; any other value is refused (pslverr)
//   0x2  BAND    RW     8      [3:0] band override
//   0x3  DACH    RW     0x02   [1:0] DAC override D[9:8]; takes effect with the next DACL write
//   0x4  DACL    RW     0x00   [7:0] DAC override D[7:0]; writing it presets the accumulator to
//                              {DACH, DACL} (integer part; fraction and sigma-delta cleared)
//   0x5  DCC     RW     0x80   duty-corrector code (offset binary, 128 leaves the duty as it is)
//   0x6  GEAR    RW     0x16   [1:0] gear: 0 = 1 LSB, 1 = 1/16 LSB, 2 = tracking k/1024 LSB,
//                              3 = hold;  [2] acquisition schedule: from the start of the integral
//                              path (prop_en rising) or a DAC preset while it runs, hold for
//                              ACQ0 = 8 cycles (the proportional path pulls the phase in; the
//                              BBPD's sign means little before), gear 1 for ACQ2 = 32 cycles,
//                              then [1:0]. Sized for a warm start within about 2 LSB of the lock
//                              code: gear 0 (1 LSB) is left out (ACQ1 = 0), because the phase
//                              answers a code step only after about 10 cycles (the proportional
//                              path's time constant) and 8 cycles of 1 LSB overshot by 6 LSB
//                              (doc/notes/loop-warm-start.md); the calibration of the next issue
//                              sets its own schedule for its larger residual.
//                              [7:4] k (tracking gain numerator)
//   0x7  STATUS  RO            [0] lock  [1] loss of lock (sticky)  [2] bias_en  [3] prop_en
//                              [6:4] state: 0 off, 1 bias wait, 3 running
//   0x8  BANDRB  RO            [3:0] band applied now
//   0x9  CODEH   RO            [1:0] D[9:8] applied now; the read also takes a snapshot of D[7:0]
//   0xA  CODEL   RO            D[7:0] as of the last CODEH read
//   0xB  DCCRB   RO            duty-corrector code applied now
//   0xF  ID      RO     0x11
//   others       read 0; any write to a read-only or unused address is refused (pslverr).
// A write takes effect on the edge that ends its access phase; what it drives follows one edge
// later: the DACL preset reaches the DAC outputs, and an enable reaches bias_en, on the next edge.
//
// This issue's scope: the override registers, a minimal start-up (enable: bias_en, a 64-cycle
// wait for the bias, then prop_en and the integral path in the selected gear from the preset code).
// Calibration (band and DAC MSB search with the fb counter), the lock and loss-of-lock detector and
// the duty-correction counter come in the next issue; until then lock = lol = 0, dcd_clk = 0, band
// and dcc follow their registers, and fb and cmp go only to the placeholder register below.
// Rules for the submodules still to be built (cases of a second review of the plan):
//   hk_seq  the VCO's bias filter (corner <= 50 kHz, tau >= 3.2 us) must have settled before the band
//           search counts: the sequencer drives a bypass switch across the filter's resistor from
//           bias_en until calibration ends (a port of hk_vco_core to be added with it), and the
//           model carries the filter and its settling.
//   hk_lock loss of lock is a count error, a DAC at a rail, or a run of equal BBPD decisions that
//           persists in gear 1: on a run of equal decisions the integral gear is first raised until
//           the sign changes, so that a supply step that the proportional path holds does not
//           trigger a relock.
//   hk_cal  after the DAC MSB search, add half an MSB step to centre the residual, and count the
//           last decisions over at least 128 cycles; lock is tested from the worst residual of each
//           sign.
// Timing: early is registered on the edge after the BBPD decided (early_q); the accumulator and the
// DAC outputs follow early_q on the next edge, two reference cycles after the decision in all.
// One clock (clk_ref), synchronous active-low reset.

module hk_ctrl (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        fb,
    input  logic        early,
    input  logic        cmp,
    // APB3
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [3:0]  paddr,
    input  logic [7:0]  pwdata,
    output logic [7:0]  prdata,
    output logic        pready,
    output logic        pslverr,
    // to the analog front end
    output logic        bias_en,
    output logic        prop_en,
    output logic [3:0]  band,
    output logic [14:0] dac_t,
    output logic [5:0]  dac_b,
    output logic [1:0]  div_p,
    output logic        div_s,
    output logic [7:0]  dcc,
    output logic        dcd_clk,
    output logic        lock,
    output logic        lol
);
    localparam int BIAS_WAIT = 64;            // cycles of bias settling (hk_bias settles <= 1 us)

    // encoded so that bias_en is state[0], a flop: no decode glitch on the bias enable
    typedef enum logic [2:0] {S_OFF = 3'b000, S_BIAS = 3'b001, S_RUN = 3'b011} state_t;

    logic        enable, open_loop;
    // read by the next issue's blocks (calibration, lock detector, duty counter), unused until then
    /* verilator lint_off UNUSEDSIGNAL */
    logic        auto_band, relock, dcc_en;
    logic [21:0] acc;
    logic        rail_lo, rail_hi;
    logic [1:0]  placeholder_q;
    /* verilator lint_on UNUSEDSIGNAL */
    logic [4:0]  ndiv;
    logic [3:0]  band_ovr, k;
    logic [9:0]  dac_ovr, code;
    logic        dac_wr;
    logic [7:0]  dcc_ovr, status;
    logic [1:0]  gear, gear_now;
    logic        acq;
    logic [6:0]  acq_cnt;
    state_t      state;
    logic [5:0]  wait_cnt;
    logic        early_q, prop_en_q;

    hk_regs u_regs (
        .clk(clk_ref), .rst_n,
        .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .pslverr,
        .enable, .auto_band, .relock, .dcc_en, .open_loop, .ndiv, .band_ovr, .dac_ovr, .dac_wr,
        .dcc_ovr, .gear, .acq, .k,
        .status, .band_now(band), .code_now(code), .dcc_now(dcc)
    );

    // start-up: off -> bias wait -> running; clearing enable returns to off at once
    always_ff @(posedge clk_ref) begin
        if (!rst_n) begin
            state    <= S_OFF;
            wait_cnt <= '0;
        end else if (!enable) begin
            state    <= S_OFF;
            wait_cnt <= '0;
        end else begin
            case (state)
                S_OFF: begin
                    state    <= S_BIAS;
                    wait_cnt <= '0;
                end
                S_BIAS: begin
                    wait_cnt <= wait_cnt + 6'd1;
                    if (wait_cnt == 6'(BIAS_WAIT - 1))
                        state <= S_RUN;
                end
                default: state <= S_RUN;
            endcase
        end
    end

    // prop_en from its own flop, one cycle after the state reaches running
    always_ff @(posedge clk_ref) begin
        if (!rst_n) prop_en_q <= 1'b0;
        else        prop_en_q <= (state == S_RUN) && !open_loop;
    end

    // early is registered one cycle after the BBPD decided (doc/interfaces.md)
    always_ff @(posedge clk_ref) begin
        if (!rst_n) early_q <= 1'b0;
        else        early_q <= early;
    end

    // Placeholder: fb and cmp are read by nothing else until the fb counter (hk_cal, hk_lock) and
    // the duty counter (hk_dcc) arrive in the next issue. This register has no load and synthesis
    // removes it; it keeps both ports connected and warning-free in the meantime.
    always_ff @(posedge clk_ref) begin
        if (!rst_n) placeholder_q <= 2'b00;
        else        placeholder_q <= {fb, cmp};
    end

    // acquisition schedule (architecture section 6: gear 1, then 1/16, then tracking), after a hold
    // that lets the proportional path pull the phase in first: counts the cycles since the integral
    // path started or was preset, and saturates at ACQ0 + ACQ1 + ACQ2
    localparam int ACQ0 = 8, ACQ1 = 0, ACQ2 = 32;
    always_ff @(posedge clk_ref) begin
        if (!rst_n || state != S_RUN || open_loop || dac_wr) acq_cnt <= '0;
        else if (acq_cnt != 7'(ACQ0 + ACQ1 + ACQ2))          acq_cnt <= acq_cnt + 7'd1;
    end
    assign gear_now = !acq                                ? gear :
                      (acq_cnt < 7'(ACQ0))                ? 2'd3 :
                      (acq_cnt < 7'(ACQ0 + ACQ1))         ? 2'd0 :
                      (acq_cnt < 7'(ACQ0 + ACQ1 + ACQ2))  ? 2'd1 : gear;

    hk_integ u_integ (
        .clk(clk_ref), .rst_n,
        .run(state == S_RUN && !open_loop),
        .dn(early_q),
        .gear(gear_now), .k,
        .load(dac_wr || open_loop),            // open loop: D follows the DAC override
        .load_val(dac_ovr),
        .acc, .code, .t(dac_t), .b(dac_b), .rail_lo, .rail_hi
    );

    // every output below is a flop or a register field, so nothing glitches into the front end,
    // except div_p, a decode of NDIV that moves only on an NDIV write (the counters latch it at ld)
    assign bias_en = state[0];
    assign prop_en = prop_en_q;
    assign band    = band_ovr;
    assign div_p   = 2'(ndiv[4:1] - 4'd5);     // N = 2P + S, P = 5 + p
    assign div_s   = ndiv[0];
    assign dcc     = dcc_ovr;
    assign dcd_clk = 1'b0;
    assign lock    = 1'b0;
    assign lol     = 1'b0;
    assign status  = {1'b0, state, prop_en, bias_en, lol, lock};
endmodule
