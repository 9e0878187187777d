// Calibration: counts the cells that FUP moves in CAL_CYCLES reference cycles.
module sielto_cal
  import sielto_trim_pkg::*;
(
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,      // pulse
  input  logic       abort,       // sequencer left: back to idle
  input  logic [4:0] position,   // ones in A, synchronised
  output logic       init,
  output logic [4:0] pre_pos,
  output logic       fup,
  output logic       hold,       // chain still while A is read
  output logic [3:0] rct,        // known tap while calibrating
  output logic       done,       // pulse: moved and slow valid
  output logic       fail,       // pulse: the chain ran out at the slow tap too
  output logic [4:0] moved,
  output logic       slow
);
  localparam int unsigned PRESET_CYCLES = 8;
  localparam int unsigned SYNC_CYCLES   = 4;               // A through two flops, with margin
  localparam int unsigned FUP_CYCLES    = CAL_CYCLES / 4;  // CLK_CTRL is REF / 4
  localparam logic [4:0]  FULL          = 5'd24;

  typedef enum logic [2:0] {IDLE, PRESET, START, PUMP, STOP, READ} state_t;
  state_t     state;
  logic [4:0] count;
  logic [4:0] p0;

  assign init    = state == PRESET;
  assign pre_pos = CAL_PRESET;
  assign fup     = state == PUMP;
  assign hold    = state == START || state == STOP || state == READ;
  assign rct     = slow ? CAL_RCT_SLOW : CAL_RCT;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state <= IDLE;
      count <= '0;
      p0    <= '0;
      moved <= '0;
      slow  <= 1'b0;
      done  <= 1'b0;
      fail  <= 1'b0;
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
            slow  <= 1'b0;
            count <= '0;
            state <= PRESET;
          end
        PRESET: begin
          count <= count + 5'd1;
          if (count == 5'(PRESET_CYCLES - 1)) begin
            count <= '0;
            state <= START;
          end
        end
        START: begin                       // the preset seen through the synchroniser
          count <= count + 5'd1;
          if (count == 5'(SYNC_CYCLES - 1)) begin
            p0    <= position;
            count <= '0;
            state <= PUMP;
          end
        end
        PUMP: begin
          count <= count + 5'd1;
          if (count == 5'(FUP_CYCLES - 1)) begin
            count <= '0;
            state <= STOP;
          end
        end
        STOP: begin
          count <= count + 5'd1;
          if (count == 5'(SYNC_CYCLES - 1)) state <= READ;
        end
        READ: begin
          count <= '0;
          moved <= position - p0;
          if (position < FULL) begin
            done  <= 1'b1;
            state <= IDLE;
          end else if (!slow) begin        // ran out: again at the slower tap
            slow  <= 1'b1;
            state <= PRESET;
          end else begin
            fail  <= 1'b1;
            state <= IDLE;
          end
        end
        default: state <= IDLE;
      endcase
    end
endmodule
