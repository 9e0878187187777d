// Lock detector: counts quiet 64-cycle windows of the chain position.
module sielto_lockdet (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       en,        // tracking; low restarts the windows
  input  logic       clear,     // clears LOL (sequencer restart)
  input  logic       reflost,   // synchronised: judge nothing
  input  logic [4:0] position,  // ones in A, synchronised
  output logic       lock,
  output logic       lol,
  output logic       window     // pulse: a window ended
);
  localparam int unsigned WINDOW   = 64;
  localparam int unsigned WINDOWS  = 4;   // quiet windows to LOCK
  localparam logic [4:0]  QUIET    = 5'd1;
  localparam logic [4:0]  JUMP     = 5'd3;
  localparam logic [4:0]  TOP      = 5'd24;

  logic [5:0] count;
  logic [2:0] good;
  logic [4:0] window_low, window_high, low, high, span;
  logic       at_end, fresh, last;

  // WINDOW SPAN
  assign at_end = position == 5'd0 || position == TOP;
  assign low    = fresh || position < window_low ? position : window_low;
  assign high   = fresh || position > window_high ? position : window_high;
  assign span   = high - low;
  assign last   = count == 6'(WINDOW - 1);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      count       <= '0;
      good        <= '0;
      window_low  <= '0;
      window_high <= '0;
      fresh       <= 1'b1;
      lock        <= 1'b0;
      lol         <= 1'b0;
      window      <= 1'b0;
    end else if (!en) begin
      count  <= '0;
      good   <= '0;
      fresh  <= 1'b1;
      lock   <= 1'b0;
      window <= 1'b0;
      if (clear) lol <= 1'b0;
    end else if (reflost) begin            // reference lost: window restarts
      count  <= '0;
      fresh  <= 1'b1;
      window <= 1'b0;
      if (clear) lol <= 1'b0;
    end else begin
      window_low  <= low;
      window_high <= high;
      fresh       <= last;
      count       <= count + 6'd1;
      window      <= last;
      if (clear) lol <= 1'b0;
      if (at_end) begin                    // chain out of room
        good <= '0;
        if (lock) begin                    // judged after LOCK only
          lol  <= 1'b1;
          lock <= 1'b0;
        end
      end else if (last) begin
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
