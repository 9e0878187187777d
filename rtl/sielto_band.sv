// Band search: lands the loop mid-chain by stepping the 2-bit range code.
module sielto_band (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,       // pulse: search from start_code
  input  logic       abort,       // sequencer left: back to idle
  input  logic [1:0] start_code,
  input  logic       force_en,    // BAND override: one code, no stepping
  input  logic [4:0] position,    // ones in A, synchronised
  output logic       init,
  output logic [4:0] pre_pos,
  output logic [1:0] code,
  output logic       done,        // pulse: landed (landed_pos valid)
  output logic       fail,        // pulse: no code lands
  output logic [4:0] landed_pos
);
  localparam int unsigned PRESET_CYCLES = 8;
  localparam int unsigned SETTLE_CYCLES = 64;
  localparam int unsigned AVG_CYCLES    = 16;    // last reads averaged: the chain dithers at lock
  localparam logic [4:0] MID   = 5'd12;  // preset mid-chain
  localparam logic [4:0] LOW_Q = 5'd6;   // below: lower quarter
  localparam logic [4:0] UP_Q  = 5'd18;  // above: upper quarter
  localparam logic [4:0] KEEP_LOW  = 5'd4;   // keep window of a code that can't step
  localparam logic [4:0] KEEP_HIGH = 5'd20;

  typedef enum logic [1:0] {IDLE, PRESET, SETTLE, DECIDE} state_t;
  state_t     state;
  logic [6:0] count;
  logic [3:0] visited;
  logic [1:0] next;
  logic       go_up, go_down, can_up, can_down;
  logic [8:0] pos_sum;
  logic [4:0] pos_avg;
  logic [1:0] prev_code;      // code decided just before
  logic [4:0] prev_read;
  logic       has_prev, returning;
  logic [4:0] offset, prev_offset;   // cells from MID
  logic       back, keep, keep_prev;

  assign pos_avg  = 5'((pos_sum + 9'd8) >> 4);   // rounded mean of AVG_CYCLES reads
  assign go_up    = pos_avg > UP_Q;
  assign go_down  = pos_avg < LOW_Q;
  assign can_up   = code != 2'd3 && !visited[code + 2'd1];
  assign can_down = code != 2'd0 && !visited[code - 2'd1];
  assign next     = go_up ? code + 2'd1 : code - 2'd1;

  // NO STEP LEFT: nearer of this code and the previous
  assign offset      = pos_avg >= MID ? pos_avg - MID : MID - pos_avg;
  assign prev_offset = prev_read >= MID ? prev_read - MID : MID - prev_read;
  assign back        = has_prev && prev_offset < offset;
  assign keep        = pos_avg >= KEEP_LOW && pos_avg <= KEEP_HIGH;
  assign keep_prev   = prev_read >= KEEP_LOW && prev_read <= KEEP_HIGH;

  assign init    = state == PRESET;
  assign pre_pos = MID;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state      <= IDLE;
      count      <= '0;
      code       <= 2'd0;
      visited    <= '0;
      prev_code  <= 2'd0;
      prev_read  <= MID;
      has_prev   <= 1'b0;
      returning  <= 1'b0;
      done       <= 1'b0;
      fail       <= 1'b0;
      landed_pos <= MID;
      pos_sum    <= '0;
    end else if (abort) begin
      state <= IDLE;
      count <= '0;
      done  <= 1'b0;
      fail  <= 1'b0;
    end else begin
      done <= 1'b0;
      fail <= 1'b0;
      case (state)
        IDLE:
          if (start) begin
            code      <= start_code;
            visited   <= '0;
            has_prev  <= 1'b0;
            returning <= 1'b0;
            count     <= '0;
            state     <= PRESET;
          end
        PRESET: begin
          count <= count + 7'd1;
          if (count == 7'(PRESET_CYCLES - 1)) begin
            count   <= '0;
            pos_sum <= '0;
            state   <= SETTLE;
          end
        end
        SETTLE: begin
          count <= count + 7'd1;
          if (count >= 7'(SETTLE_CYCLES - AVG_CYCLES)) pos_sum <= pos_sum + 9'(position);
          if (count == 7'(SETTLE_CYCLES - 1)) state <= DECIDE;
        end
        DECIDE: begin
          visited[code] <= 1'b1;
          landed_pos    <= pos_avg;
          count         <= '0;
          if (force_en || !(go_up || go_down)) begin
            done  <= 1'b1;
            state <= IDLE;
          end else if (returning) begin
            done  <= keep;
            fail  <= !keep;
            state <= IDLE;
          end else if ((go_up && can_up) || (go_down && can_down)) begin
            prev_code <= code;
            prev_read <= pos_avg;
            has_prev  <= 1'b1;
            code      <= next;
            state     <= PRESET;
          end else if (back && keep_prev) begin
            // one return trip: the previous code's read was nearer mid-chain
            code      <= prev_code;
            returning <= 1'b1;
            state     <= PRESET;
          end else begin
            done  <= !back && keep;
            fail  <= back || !keep;
            state <= IDLE;
          end
        end
      endcase
    end
endmodule
