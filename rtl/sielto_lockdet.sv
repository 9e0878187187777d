// Lock detector: counts quiet 64-cycle windows of the chain position.
module sielto_lockdet (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       en,        // tracking; low restarts the windows
  input  logic       clear,     // clears LOL (sequencer restart)
  input  logic [4:0] position,  // ones in A, synchronised
  output logic       lock,
  output logic       lol
);
  localparam int unsigned WINDOW   = 64;
  localparam int unsigned WINDOWS  = 4;   // quiet windows to LOCK
  localparam logic [4:0]  QUIET    = 5'd1;
  localparam logic [4:0]  JUMP     = 5'd3;
  localparam logic [4:0]  TOP      = 5'd24;

  logic [5:0] cnt;
  logic [2:0] good;
  logic [4:0] pmin, pmax, lo, hi, span;
  logic       at_end, fresh;

  assign at_end = position == 5'd0 || position == TOP;
  assign lo     = fresh || position < pmin ? position : pmin;
  assign hi     = fresh || position > pmax ? position : pmax;
  assign span   = hi - lo;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      cnt   <= '0;
      good  <= '0;
      pmin  <= '0;
      pmax  <= '0;
      fresh <= 1'b1;
      lock  <= 1'b0;
      lol   <= 1'b0;
    end else if (!en) begin
      cnt   <= '0;
      good  <= '0;
      fresh <= 1'b1;
      lock  <= 1'b0;
      if (clear) lol <= 1'b0;
    end else begin
      pmin  <= lo;
      pmax  <= hi;
      fresh <= 1'b0;
      cnt   <= cnt + 6'd1;
      if (clear) lol <= 1'b0;
      if (at_end) begin                    // chain out of room
        lol  <= 1'b1;
        lock <= 1'b0;
        good <= '0;
      end else if (cnt == 6'(WINDOW - 1)) begin
        fresh <= 1'b1;
        if (lock && span >= JUMP) begin
          lol  <= 1'b1;
          lock <= 1'b0;
          good <= '0;
        end else if (span <= QUIET) begin
          if (good == 3'(WINDOWS - 1)) lock <= 1'b1;
          else good <= good + 3'd1;
        end else if (!lock) begin
          good <= '0;
        end
      end
    end
endmodule
