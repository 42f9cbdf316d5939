module hk_regs (
    input  logic        clk,
    input  logic        rst_n,
    // APB3
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [3:0]  paddr,
    input  logic [7:0]  pwdata,
    output logic [7:0]  prdata,
    output logic        pready,
    output logic        pslverr,
    // register fields
    output logic        enable,
    output logic        auto_band,
    output logic        relock,
    output logic        dcc_en,
    output logic        open_loop,
    output logic [4:0]  ndiv,
    output logic [3:0]  band_ovr,
    output logic [9:0]  dac_ovr,
    output logic        dac_wr,     // one-cycle pulse: DACL was written, preset the accumulator
    output logic [7:0]  dcc_ovr,
    output logic [7:0]  frac,
    output logic        ndiv_wr,    // one-cycle pulse: NDIV was written
    output logic [1:0]  start,
    output logic [3:0]  k,
    output logic        gear_wr,    // one-cycle pulse: GEAR was written
    // status and read-back
    input  logic [7:0]  status,
    input  logic [3:0]  band_now,
    input  logic [9:0]  code_now,
    input  logic [7:0]  dcc_now,
    input  logic [2:0]  level
);
    localparam logic [3:0] A_CTRL = 4'h0, A_NDIV = 4'h1, A_BAND = 4'h2, A_DACH = 4'h3,
                           A_DACL = 4'h4, A_DCC = 4'h5, A_GEAR = 4'h6, A_STATUS = 4'h7,
                           A_BANDRB = 4'h8, A_CODEH = 4'h9, A_CODEL = 4'hA, A_DCCRB = 4'hB,
                           A_FRAC = 4'hC, A_LADDER = 4'hD, A_ID = 4'hF;
    localparam logic [7:0] ID = 8'h12;          // block 1 (clock generator), revision 2

    logic       wr, rd, refuse;
    logic [7:0] ctrl_q, codel_snap;
    logic [1:0] dach_q;
    logic [7:0] dacl_q;

    assign wr = psel & penable & pwrite;
    assign rd = psel & penable & ~pwrite;

    always_comb begin
        case (paddr)
            A_CTRL, A_BAND, A_DACH, A_DACL, A_DCC, A_GEAR, A_FRAC: refuse = 1'b0;
            A_NDIV:  refuse = (pwdata < 8'd10) || (pwdata > 8'd16);
            default: refuse = 1'b1;                   // read-only and unused addresses
        endcase
    end

    assign pready  = 1'b1;
    assign pslverr = wr & refuse;

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            ctrl_q     <= 8'h0E;     // auto band, relock on loss, DCC on; not enabled
            ndiv       <= 5'd16;
            band_ovr   <= 4'd8;      // mid band
            dach_q     <= 2'd2;      // DAC override 512: mid code, C = 0.5
            dacl_q     <= 8'd0;
            dcc_ovr    <= 8'd128;    // offset binary: duty left as it is
            frac       <= 8'd0;
            start      <= 2'd0;      // the acquisition ladder from its top
            k          <= 4'd2;      // tracking step 2/1024 LSB
            dac_wr     <= 1'b0;
            ndiv_wr    <= 1'b0;
            gear_wr    <= 1'b0;
            codel_snap <= 8'd0;
        end else begin
            dac_wr  <= 1'b0;
            ndiv_wr <= 1'b0;
            gear_wr <= 1'b0;
            if (wr && !refuse) begin
                case (paddr)
                    A_CTRL: ctrl_q   <= {3'b000, pwdata[4:0]};
                    A_NDIV: begin
                        ndiv    <= pwdata[4:0];
                        ndiv_wr <= 1'b1;
                    end
                    A_BAND: band_ovr <= pwdata[3:0];
                    A_DACH: dach_q   <= pwdata[1:0];
                    A_DACL: begin
                        dacl_q <= pwdata;
                        dac_wr <= 1'b1;
                    end
                    A_DCC:  dcc_ovr  <= pwdata;
                    A_GEAR: begin
                        k       <= pwdata[3:0];
                        start   <= pwdata[5:4];
                        gear_wr <= 1'b1;
                    end
                    A_FRAC: frac     <= pwdata;
                    default: ;
                endcase
            end
            if (rd && paddr == A_CODEH)
                codel_snap <= code_now[7:0];    // read CODEH, then CODEL: one code
        end
    end

    assign enable    = ctrl_q[0];
    assign auto_band = ctrl_q[1];
    assign relock    = ctrl_q[2];
    assign dcc_en    = ctrl_q[3];
    assign open_loop = ctrl_q[4];
    assign dac_ovr   = {dach_q, dacl_q};

    logic [7:0] codeh_rd;
    assign codeh_rd = {6'd0, code_now[9:8]};

    always_comb begin
        prdata = 8'h00;
        if (psel) begin
            case (paddr)
                A_CTRL:   prdata = ctrl_q;
                A_NDIV:   prdata = {3'b000, ndiv};
                A_BAND:   prdata = {4'h0, band_ovr};
                A_DACH:   prdata = {6'd0, dach_q};
                A_DACL:   prdata = dacl_q;
                A_DCC:    prdata = dcc_ovr;
                A_GEAR:   prdata = {2'b00, start, k};
                A_STATUS: prdata = status;
                A_BANDRB: prdata = {4'h0, band_now};
                A_CODEH:  prdata = codeh_rd;
                A_CODEL:  prdata = codel_snap;
                A_DCCRB:  prdata = dcc_now;
                A_FRAC:   prdata = frac;
                A_LADDER: prdata = {5'd0, level};
                A_ID:     prdata = ID;
                default:  prdata = 8'h00;
            endcase
        end
    end
endmodule
