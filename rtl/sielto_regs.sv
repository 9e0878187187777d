// Register block: 8-bit registers on a 4-bit address, synchronous to CLK_CTRL.
module sielto_regs (
  input  logic       clk,
  input  logic       rst_n,
  // BUS
  input  logic [3:0] addr,
  input  logic [7:0] wdata,
  input  logic       we,
  output logic [7:0] rdata,
  // TO THE SEQUENCER
  output logic [3:0] ratio_n,      // divide ratio N, 4..8
  output logic       band_ovr_en,
  output logic [1:0] band_ovr,
  output logic       cpt_ovr_en,
  output logic [3:0] cpt_ovr,
  output logic       rct_ovr_en,
  output logic [3:0] rct_ovr,
  output logic       restart,      // pulse: rerun from preset
  // STATUS
  input  logic       lock,
  input  logic       lol,
  input  logic       fail,
  input  logic       reflost,
  input  logic [4:0] position,
  input  logic [4:0] moved,
  input  logic       slow,
  input  logic [1:0] band,
  input  logic [3:0] cpt,
  input  logic [3:0] rct,
  input  logic [3:0] state,
  input  logic [1:0] tries,
  input  logic [4:0] landed_pos
);
  localparam logic [3:0] A_CTRL = 4'h0, A_RATIO = 4'h1, A_BAND = 4'h2, A_CPT = 4'h3,
                         A_RCT = 4'h4, A_STATUS = 4'h5, A_POS = 4'h6, A_DT = 4'h7,
                         A_TAPS = 4'h8, A_SEQ = 4'h9, A_LAND = 4'hA;
  localparam logic [3:0] N_RESET = 4'd8;  // 800 MHz

  logic ratio_err, lol_seen;
  logic ratio_ok;
  assign ratio_ok = wdata[7:4] == 4'd0 && wdata[3:0] >= 4'd4 && wdata[3:0] <= 4'd8;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      ratio_n     <= N_RESET;
      band_ovr_en <= 1'b0;
      band_ovr    <= 2'd0;
      cpt_ovr_en  <= 1'b0;
      cpt_ovr     <= 4'd8;
      rct_ovr_en  <= 1'b0;
      rct_ovr     <= 4'd8;
      ratio_err   <= 1'b0;
      lol_seen    <= 1'b0;
      restart     <= 1'b0;
    end else begin
      restart <= 1'b0;
      if (lol) lol_seen <= 1'b1;
      if (we) begin
        case (addr)
          A_CTRL:   restart <= wdata[0];
          A_RATIO:
            if (ratio_ok) begin
              ratio_n <= wdata[3:0];
              restart <= 1'b1;
            end else begin                 // refused: the running ratio stays
              ratio_err <= 1'b1;
            end
          A_BAND: begin
            band_ovr_en <= wdata[7];
            band_ovr    <= wdata[1:0];
            restart     <= 1'b1;
          end
          A_CPT: begin
            cpt_ovr_en <= wdata[7];
            cpt_ovr    <= wdata[3:0];
            restart    <= 1'b1;
          end
          A_RCT: begin
            rct_ovr_en <= wdata[7];
            rct_ovr    <= wdata[3:0];
            restart    <= 1'b1;
          end
          A_STATUS: begin                  // write one to clear
            if (wdata[4]) ratio_err <= 1'b0;
            if (wdata[5] && !lol) lol_seen <= 1'b0;
          end
          default: ;
        endcase
      end
    end

  always_comb
    case (addr)
      A_RATIO:  rdata = {4'd0, ratio_n};
      A_BAND:   rdata = {band_ovr_en, 5'd0, band_ovr};
      A_CPT:    rdata = {cpt_ovr_en, 3'd0, cpt_ovr};
      A_RCT:    rdata = {rct_ovr_en, 3'd0, rct_ovr};
      A_STATUS: rdata = {1'b0, slow, lol_seen, ratio_err, reflost, fail, lol, lock};
      A_POS:    rdata = {3'd0, position};
      A_DT:     rdata = {slow, 2'd0, moved};
      A_TAPS:   rdata = {rct, cpt};
      A_SEQ:    rdata = {tries, band, state};
      A_LAND:   rdata = {3'd0, landed_pos};
      default:  rdata = 8'd0;
    endcase
endmodule
