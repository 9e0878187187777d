// Start-up sequencer: preset, band search, calibration, trim, track, holdover.
module sielto_seq
  import sielto_trim_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,
  // REGISTERS
  input  logic        restart,
  input  logic [3:0]  ratio_n,
  input  logic        band_ovr_en,
  input  logic [1:0]  band_ovr,
  input  logic        cpt_ovr_en,
  input  logic [3:0]  cpt_ovr,
  input  logic        rct_ovr_en,
  input  logic [3:0]  rct_ovr,
  input  logic        reflost,      // synchronised
  input  logic [4:0]  position,     // ones in A, synchronised
  // BAND SEARCH
  output logic        band_start,
  output logic [1:0]  band_start_code,
  output logic        band_abort,
  input  logic        band_init,
  input  logic [4:0]  band_pre_pos,
  input  logic [1:0]  band_code,
  input  logic        band_done,
  input  logic        band_fail,
  input  logic [4:0]  landed_pos,
  // CALIBRATION
  output logic        cal_start,
  output logic        cal_abort,
  input  logic        cal_init,
  input  logic [4:0]  cal_pre_pos,
  input  logic        cal_fup,
  input  logic        cal_hold,
  input  logic [3:0]  cal_rct,
  input  logic        cal_done,
  input  logic        cal_fail,
  input  logic [4:0]  cal_moved,
  input  logic        cal_slow,
  // LOCK DETECTOR
  output logic        ld_en,
  output logic        ld_clear,
  input  logic        ld_lock,
  input  logic        ld_lol,
  input  logic        ld_window,    // pulse: a lock window ended
  output logic        lock_valid,   // tracking, no relock check pending (registered)
  // ANALOG SIDE
  output logic        init,
  output logic [23:0] pre,
  output logic [1:0]  band,
  output logic [3:0]  cpt,
  output logic [3:0]  rct,
  output logic [2:0]  ratio,
  output logic        hold,
  output logic        fup,
  // STATUS
  output logic        fail,
  output logic [3:0]  state_o,
  output logic [1:0]  tries
);
  localparam int unsigned PRESET_CYCLES = 8;
  localparam logic [4:0]  MID           = 5'd12;
  localparam logic [3:0]  TAP_MID       = 4'd8;
  localparam logic [1:0]  MAX_TRIES     = 2'd3;
  localparam int unsigned TRACK_WINDOWS = 16;     // lock windows of a try's tracking
  localparam logic [4:0]  LANDING_LOW   = 5'd6;   // landing window: the band search's
  localparam logic [4:0]  LANDING_HIGH  = 5'd18;

  typedef enum logic [3:0] {
    S_PRESET = 4'd0, S_BAND = 4'd1, S_CAL = 4'd2, S_TRIM = 4'd3, S_LAND = 4'd4,
    S_TRACK = 4'd5, S_HOLDOVER = 4'd6, S_FAIL = 4'd7, S_WAITREF = 4'd8, S_RESTORE = 4'd9
  } state_t;
  state_t     state;
  logic [3:0] count;
  logic [3:0] windows;        // tracking windows without LOCK
  logic       relock;         // after holdover: LOCK awaits the window check
  logic [3:0] cpt_trim, rct_trim;
  logic [2:0] ratio_code;

  // HELD CODE: locked position, PIPE cycles old
  localparam int unsigned PIPE = 8;
  logic [4:0] position_pipe [PIPE];
  logic [4:0] held_position;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) for (int k = 0; k < PIPE; k++) position_pipe[k] <= MID;
    else begin
      position_pipe[0] <= position;
      for (int k = 1; k < PIPE; k++) position_pipe[k] <= position_pipe[k - 1];
    end

  // RELOCK POSITION: mean of PIPE reads
  logic [7:0] position_sum;
  logic [4:0] position_mean;
  logic       outside;
  always_comb begin
    position_sum = '0;
    for (int k = 0; k < PIPE; k++) position_sum = position_sum + 8'(position_pipe[k]);
  end
  assign position_mean = 5'((position_sum + 8'd4) >> 3);
  assign outside       = position_mean < LANDING_LOW || position_mean > LANDING_HIGH;

  assign ratio_code      = 3'(ratio_n - 4'd4);
  assign band_start_code = band_ovr_en ? band_ovr : (ratio_n >= 4'd6 ? 2'd2 : 2'd1);
  assign band_abort      = state != S_BAND;
  assign cal_abort       = state != S_CAL;
  assign ld_en           = state == S_TRACK;
  assign fail            = state == S_FAIL;
  assign state_o         = state;

  // LOCK GATE: a register, one cycle behind the state
  // LOCK leaves for CLK_WD's 5 ns budget, so its CLK_CTRL term comes from flops and not from
  // the state decode. The detector's own LOCK falls with LOL, so the lag shows only at a relock
  // check and after a rerunning write.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) lock_valid <= 1'b0;
    else        lock_valid <= state == S_TRACK && !relock && !restart;

  // FAILED TRY: FAIL after MAX_TRIES
  logic timeout, try_failed;
  assign timeout    = state == S_TRACK && !ld_lock && ld_window &&
                      windows == 4'(TRACK_WINDOWS - 1);
  assign try_failed = (state == S_CAL && cal_fail) || timeout;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state         <= S_PRESET;
      count         <= '0;
      tries         <= '0;
      windows       <= '0;
      relock        <= 1'b0;
      band_start    <= 1'b0;
      cal_start     <= 1'b0;
      ld_clear      <= 1'b1;
      cpt_trim      <= TAP_MID;
      rct_trim      <= CAL_RCT;
      held_position <= MID;
    end else begin
      band_start <= 1'b0;
      cal_start  <= 1'b0;
      ld_clear   <= 1'b0;
      if (state != S_TRACK) windows <= '0;
      else if (ld_window && !ld_lock) windows <= windows + 4'd1;
      if (restart) begin                     // register write: a fresh start
        state    <= S_PRESET;
        count    <= '0;
        tries    <= '0;
        relock   <= 1'b0;
        ld_clear <= 1'b1;
      end else if (state == S_BAND && band_fail) begin
        state    <= S_FAIL;                  // no retry: the same search, the same answer
        ld_clear <= 1'b1;
      end else if (try_failed) begin
        count    <= '0;
        relock   <= 1'b0;
        ld_clear <= 1'b1;
        if (tries == MAX_TRIES - 2'd1) state <= S_FAIL;
        else begin
          tries <= tries + 2'd1;
          state <= S_PRESET;
        end
      end else if (reflost && state != S_HOLDOVER && state != S_WAITREF && state != S_FAIL) begin
        count <= '0;
        if (state == S_TRACK || state == S_RESTORE) state <= S_HOLDOVER;
        else                  state <= S_WAITREF;
      end else begin
        case (state)
          S_PRESET: begin
            count <= count + 4'd1;
            if (count == 4'(PRESET_CYCLES - 1)) begin
              count      <= '0;
              band_start <= 1'b1;
              state      <= S_BAND;
            end
          end
          S_BAND:
            if (band_done) begin
              cal_start <= 1'b1;
              state     <= S_CAL;
            end
          S_CAL:
            if (cal_done) state <= S_TRIM;
          S_TRIM: begin
            cpt_trim <= trim_cpt(ratio_code, cal_slow, cal_moved, band_code, landed_pos);
            rct_trim <= trim_rct(ratio_code, cal_slow, cal_moved, band_code, landed_pos);
            state    <= S_LAND;
          end
          S_LAND: begin
            held_position <= landed_pos;
            count         <= count + 4'd1;
            if (count == 4'(PRESET_CYCLES - 1)) begin
              count <= '0;
              state <= S_TRACK;
            end
          end
          S_TRACK:
            if (ld_lol) begin                // lost after a lock: rerun
              ld_clear <= 1'b1;
              state    <= S_PRESET;
            end else if (ld_lock && relock && outside) begin
              relock   <= 1'b0;              // relocked off the window: search again
              ld_clear <= 1'b1;
              state    <= S_PRESET;
            end else if (ld_lock) begin
              relock   <= 1'b0;
              tries    <= '0;
              held_position <= position_pipe[PIPE - 1];
            end
          S_HOLDOVER:                        // reacquire from the held code
            if (!reflost) begin
              ld_clear <= 1'b1;              // the drained reads were no loss of lock
              relock   <= 1'b1;
              state    <= S_RESTORE;
            end
          S_RESTORE: begin
            count <= count + 4'd1;
            if (count == 4'(PRESET_CYCLES - 1)) begin
              count <= '0;
              state <= S_TRACK;
            end
          end
          S_WAITREF:
            if (!reflost) state <= S_PRESET;
          S_FAIL: ;
          default: state <= S_PRESET;
        endcase
      end
    end

  // ANALOG-SIDE CONTROLS, registered
  logic        init_d, fup_d, hold_d;
  logic [4:0]  pre_pos_d;
  logic [3:0]  cpt_d, rct_d;
  logic [23:0] pre_d;

  always_comb begin
    init_d    = 1'b0;
    pre_pos_d = MID;
    fup_d     = 1'b0;
    hold_d    = state == S_HOLDOVER || state == S_WAITREF;
    cpt_d     = cpt_ovr_en ? cpt_ovr : TAP_MID;
    rct_d     = rct_ovr_en ? rct_ovr : CAL_RCT;
    case (state)
      S_PRESET: init_d = 1'b1;
      S_BAND: begin                         // start cycle: preset goes on
        init_d    = band_init || band_start;
        pre_pos_d = band_pre_pos;
      end
      S_CAL: begin
        init_d    = cal_init || cal_start;
        pre_pos_d = cal_pre_pos;
        fup_d     = cal_fup;
        hold_d    = cal_hold;
        rct_d     = cal_rct;
      end
      S_LAND, S_TRACK, S_HOLDOVER, S_RESTORE: begin
        init_d    = state == S_LAND || state == S_RESTORE;
        pre_pos_d = state == S_RESTORE ? held_position : landed_pos;
        cpt_d     = cpt_ovr_en ? cpt_ovr : cpt_trim;
        rct_d     = rct_ovr_en ? rct_ovr : rct_trim;
      end
      default: ;
    endcase
    for (int k = 0; k < 24; k++) pre_d[k] = 5'(k) < pre_pos_d;
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      init  <= 1'b1;
      pre   <= '0;
      band  <= 2'd0;
      cpt   <= TAP_MID;
      rct   <= CAL_RCT;
      ratio <= 3'd4;
      hold  <= 1'b0;
      fup   <= 1'b0;
    end else begin
      init  <= init_d;
      if (init_d) pre <= pre_d;
      band  <= band_code;
      cpt   <= cpt_d;
      rct   <= rct_d;
      ratio <= ratio_code;
      hold  <= hold_d;
      fup   <= fup_d;
    end
endmodule
