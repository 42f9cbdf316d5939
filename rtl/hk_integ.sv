// hk_integ: the integral path of haakclk (architecture section 3), clocked by the reference.
//
//   acc   : 10 integer + 12 fraction bits, unsigned, in DAC LSB; saturates at 0 and at 2^22 - 1.
//   step  : ki in units of 2^-12 LSB, by gear:
//             gear 0: 1 LSB      = 4096   (acquisition)
//             gear 1: 1/16 LSB   =  256   (acquisition)
//             gear 2: k/1024 LSB =  4*k   (tracking, k = 0..15 from the GEAR register)
//             gear 3: 0                   (hold)
//   each cycle with run = 1:  acc <= sat(acc - step) if dn = 1 (BBPD early: the VCO is ahead,
//                             lower the code), else sat(acc + step)
//   sigma-delta (first order, error feedback) on the fraction:
//             {c, sd} <= sd + acc'.frac          (13-bit sum, c is the carry)
//             D       <= min(acc'.int + c, 1023)
//   acc' is the accumulator's new value, so the code follows dn on the same edge: one cycle from
//   the registered early to the DAC, two from the BBPD's decision (hk_ctrl registers early).
//   Over any 4096 cycles at a constant acc the mean of D is acc.int + acc.frac/4096 exactly.
//   The DAC's inputs are registered (no decode glitches into the current cells):
//             t_i <= (D[9:6] > i), i = 0..14 (unary cells, 64 LSB each);  b <= D[5:0] (binary cells)
//   load (preset) has priority over run: acc <= {load_val, 0}, sd <= 0, D <= load_val.
// One clock, synchronous active-low reset to mid code (C = 0.5, doc/interfaces.md).

module hk_integ #(
    parameter logic [9:0] RESET_CODE = 10'd512
) (
    input  logic        clk,
    input  logic        rst_n,     // synchronous, active low
    input  logic        run,       // accumulate this cycle
    input  logic        dn,        // registered BBPD early: 1 lowers the code
    input  logic [1:0]  gear,      // 0: 1 LSB, 1: 1/16 LSB, 2: k/1024 LSB, 3: hold
    input  logic [3:0]  k,         // tracking gain numerator
    input  logic        load,      // preset the integer part
    input  logic [9:0]  load_val,
    output logic [21:0] acc,       // accumulator (for read-back and, later, the lock detector)
    output logic [9:0]  code,      // D, the DAC code now applied
    output logic [14:0] t,         // thermometer MSB cells
    output logic [5:0]  b,         // binary LSB cells
    output logic        rail_lo,   // D = 0
    output logic        rail_hi    // D = 1023
);
    localparam int AW = 22;
    localparam logic [AW-1:0] ACC_MAX = '1;

    logic [12:0]   step;
    logic [AW:0]   sum_up, sum_dn;   // one guard bit for the saturation test
    logic [AW-1:0] acc_n;
    logic [12:0]   sd_sum;
    logic [11:0]   sd, sd_n;
    logic [10:0]   d_wide;
    logic [9:0]    d_n;
    logic [14:0]   t_n;

    assign step = (gear == 2'd0) ? 13'd4096 :
                  (gear == 2'd1) ? 13'd256  :
                  (gear == 2'd2) ? {7'd0, k, 2'b00} : 13'd0;

    assign sum_up = {1'b0, acc} + {{(AW-12){1'b0}}, step};
    assign sum_dn = {1'b0, acc} - {{(AW-12){1'b0}}, step};

    assign acc_n = load ? {load_val, 12'd0} :
                   !run ? acc :
                   dn   ? (sum_dn[AW] ? '0 : sum_dn[AW-1:0]) :       // borrow: clamp at the bottom
                          (sum_up[AW] ? ACC_MAX : sum_up[AW-1:0]);   // carry: clamp at the top

    // first-order sigma-delta on the new fraction; a preset restarts it from zero
    assign sd_sum = load ? 13'd0 : ({1'b0, sd} + {1'b0, acc_n[11:0]});
    assign sd_n   = sd_sum[11:0];
    assign d_wide = {1'b0, acc_n[21:12]} + {10'd0, sd_sum[12]};
    assign d_n    = d_wide[10] ? 10'd1023 : d_wide[9:0];     // D = 1024 only at the top rail

    for (genvar i = 0; i < 15; i++) begin : g_therm
        assign t_n[i] = (d_n[9:6] > 4'(i));
    end

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            acc  <= {RESET_CODE, 12'd0};
            sd   <= '0;
            code <= RESET_CODE;
            for (int i = 0; i < 15; i++)
                t[i] <= (RESET_CODE[9:6] > i[3:0]);
            b    <= RESET_CODE[5:0];
        end else begin
            acc  <= acc_n;
            sd   <= sd_n;
            code <= d_n;
            t    <= t_n;
            b    <= d_n[5:0];
        end
    end

    assign rail_lo = (code == 10'd0);
    assign rail_hi = (code == 10'd1023);
endmodule
