// Start-up sequencer: preset, band search, calibration, trim, track, holdover.
module sielto_seq
  import sielto_trim_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,
  // registers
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
  // band search
  output logic        band_start,
  output logic [1:0]  band_start_code,
  output logic        band_abort,
  input  logic        band_init,
  input  logic [4:0]  band_pre_pos,
  input  logic [1:0]  band_code,
  input  logic        band_done,
  input  logic        band_fail,
  input  logic [4:0]  landed_pos,
  // calibration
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
  // lock detector
  output logic        ld_en,
  output logic        ld_clear,
  input  logic        ld_lock,
  input  logic        ld_lol,
  // analog side
  output logic        init,
  output logic [23:0] pre,
  output logic [1:0]  band,
  output logic [3:0]  cpt,
  output logic [3:0]  rct,
  output logic [2:0]  ratio,
  output logic        hold,
  output logic        fup,
  // status
  output logic        fail,
  output logic [3:0]  state_o,
  output logic [1:0]  tries
);
  localparam int unsigned PRESET_CYCLES = 8;
  localparam logic [4:0]  MID   = 5'd12;
  localparam logic [3:0]  TAP_MID = 4'd8;
  localparam logic [1:0]  MAX_TRIES = 2'd3;

  typedef enum logic [3:0] {
    S_PRESET = 4'd0, S_BAND = 4'd1, S_CAL = 4'd2, S_TRIM = 4'd3, S_LAND = 4'd4,
    S_TRACK = 4'd5, S_HOLDOVER = 4'd6, S_FAIL = 4'd7, S_WAITREF = 4'd8, S_RESTORE = 4'd9
  } state_t;
  state_t     state;
  logic [3:0] cnt;
  logic       locked_once;
  logic [3:0] cpt_trim, rct_trim;
  logic [2:0] ratio_code;

  // held code: locked position, PIPE cycles old
  localparam int unsigned PIPE = 8;
  logic [4:0] pos_pipe [PIPE];
  logic [4:0] held_pos;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) for (int k = 0; k < PIPE; k++) pos_pipe[k] <= MID;
    else begin
      pos_pipe[0] <= position;
      for (int k = 1; k < PIPE; k++) pos_pipe[k] <= pos_pipe[k - 1];
    end

  assign ratio_code      = 3'(ratio_n - 4'd4);
  assign band_start_code = band_ovr_en ? band_ovr : (ratio_n >= 4'd6 ? 2'd2 : 2'd1);
  assign band_abort      = state != S_BAND;
  assign cal_abort       = state != S_CAL;
  assign ld_en           = state == S_TRACK;
  assign fail            = state == S_FAIL;
  assign state_o         = state;

  // a try fails: FAIL after MAX_TRIES in a row
  logic try_failed;
  assign try_failed = (state == S_BAND && band_fail) || (state == S_CAL && cal_fail) ||
                      (state == S_TRACK && ld_lol && !locked_once);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state       <= S_PRESET;
      cnt         <= '0;
      tries       <= '0;
      locked_once <= 1'b0;
      band_start  <= 1'b0;
      cal_start   <= 1'b0;
      ld_clear    <= 1'b1;
      cpt_trim    <= TAP_MID;
      rct_trim    <= CAL_RCT;
      held_pos    <= MID;
    end else begin
      band_start <= 1'b0;
      cal_start  <= 1'b0;
      ld_clear   <= 1'b0;
      if (restart) begin                     // register write: a fresh start
        state       <= S_PRESET;
        cnt         <= '0;
        tries       <= '0;
        locked_once <= 1'b0;
        ld_clear    <= 1'b1;
      end else if (try_failed) begin
        cnt         <= '0;
        locked_once <= 1'b0;
        ld_clear    <= 1'b1;
        if (tries == MAX_TRIES - 2'd1) state <= S_FAIL;
        else begin
          tries <= tries + 2'd1;
          state <= S_PRESET;
        end
      end else if (reflost && state != S_HOLDOVER && state != S_WAITREF && state != S_FAIL) begin
        cnt <= '0;
        if (state == S_TRACK || state == S_RESTORE) state <= S_HOLDOVER;
        else                  state <= S_WAITREF;
      end else begin
        case (state)
          S_PRESET: begin
            cnt <= cnt + 4'd1;
            if (cnt == 4'(PRESET_CYCLES - 1)) begin
              cnt        <= '0;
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
            held_pos <= landed_pos;
            cnt      <= cnt + 4'd1;
            if (cnt == 4'(PRESET_CYCLES - 1)) begin
              cnt   <= '0;
              state <= S_TRACK;
            end
          end
          S_TRACK:
            if (ld_lol) begin                // lost after a lock: rerun
              locked_once <= 1'b0;
              ld_clear    <= 1'b1;
              state       <= S_PRESET;
            end else if (ld_lock) begin
              locked_once <= 1'b1;
              tries       <= '0;
              held_pos    <= pos_pipe[PIPE - 1];
            end
          S_HOLDOVER:                        // reacquire from the held code
            if (!reflost) begin
              ld_clear <= 1'b1;                // the drained reads were no loss of lock
              state    <= S_RESTORE;
            end
          S_RESTORE: begin
            cnt <= cnt + 4'd1;
            if (cnt == 4'(PRESET_CYCLES - 1)) begin
              cnt   <= '0;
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

  // analog-side controls, registered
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
        pre_pos_d = state == S_RESTORE ? held_pos : landed_pos;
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
