// Sielto's logic: sequencer, band search, calibration, lock detector, watchdog, registers.
module sielto_logic (
  input  logic        CLK_CTRL,    // REF / 4
  input  logic        CLK_WD,      // FB / 4
  input  logic        RST_N,       // asynchronous assert
  // register bus (CLK_CTRL)
  input  logic [3:0]  BUS_ADDR,
  input  logic [7:0]  BUS_WDATA,
  input  logic        BUS_WE,
  output logic [7:0]  BUS_RDATA,
  // analog side
  input  logic [23:0] A,
  output logic        INIT,
  output logic [23:0] PRE,
  output logic [1:0]  BAND,
  output logic [3:0]  CPT,
  output logic [3:0]  RCT,
  output logic [2:0]  RATIO,
  output logic        HOLD,
  output logic        FUP,
  // flags
  output logic        LOCK,
  output logic        LOL,
  output logic        FAIL,
  output logic        REFLOST
);
  // resets: asserted at once, released on each clock
  logic rst_n, rst_wd_n;
  sielto_sync u_rst (.clk(CLK_CTRL), .rst_n(RST_N), .d(1'b1), .q(rst_n));
  sielto_sync u_rst_wd (.clk(CLK_WD), .rst_n(RST_N), .d(1'b1), .q(rst_wd_n));

  // chain position: ones in A
  logic [23:0] a_s;
  logic [4:0]  position;
  sielto_sync #(.W(24)) u_a (.clk(CLK_CTRL), .rst_n(rst_n), .d(A), .q(a_s));
  always_comb begin
    position = '0;
    for (int k = 0; k < 24; k++) position = position + 5'(a_s[k]);
  end

  // watchdog
  logic reflost_wd, reflost_s;
  sielto_refwatch u_wd (.clk_ctrl(CLK_CTRL), .rst_ctrl_n(rst_n), .clk_wd(CLK_WD),
                        .rst_wd_n(rst_wd_n), .reflost(reflost_wd));
  sielto_sync u_reflost (.clk(CLK_CTRL), .rst_n(rst_n), .d(reflost_wd), .q(reflost_s));

  // registers
  logic [3:0] ratio_n, cpt_ovr, rct_ovr, state;
  logic [1:0] band_ovr, tries;
  logic       band_ovr_en, cpt_ovr_en, rct_ovr_en, restart;
  logic       lock, lol, fail;

  // band search
  logic       band_start, band_abort, band_init, band_done, band_fail;
  logic [1:0] band_start_code, band_code;
  logic [4:0] band_pre_pos, landed_pos;
  sielto_band u_band (.clk(CLK_CTRL), .rst_n(rst_n), .start(band_start), .abort(band_abort),
                      .start_code(band_start_code), .force_en(band_ovr_en), .position(position),
                      .init(band_init), .pre_pos(band_pre_pos), .code(band_code),
                      .done(band_done), .fail(band_fail), .landed_pos(landed_pos));

  // calibration
  logic       cal_start, cal_abort, cal_init, cal_fup, cal_hold, cal_done, cal_fail, cal_slow;
  logic [4:0] cal_pre_pos, cal_moved;
  logic [3:0] cal_rct;
  sielto_cal u_cal (.clk(CLK_CTRL), .rst_n(rst_n), .start(cal_start), .abort(cal_abort),
                    .position(position), .init(cal_init), .pre_pos(cal_pre_pos), .fup(cal_fup),
                    .hold(cal_hold),
                    .rct(cal_rct), .done(cal_done), .fail(cal_fail),
                    .moved(cal_moved), .slow(cal_slow));

  // lock detector
  logic ld_en, ld_clear;
  sielto_lockdet u_ld (.clk(CLK_CTRL), .rst_n(rst_n), .en(ld_en), .clear(ld_clear),
                       .position(position), .lock(lock), .lol(lol));

  // sequencer
  logic hold_seq;
  sielto_seq u_seq (
    .clk(CLK_CTRL), .rst_n(rst_n), .restart(restart), .ratio_n(ratio_n),
    .band_ovr_en(band_ovr_en), .band_ovr(band_ovr), .cpt_ovr_en(cpt_ovr_en), .cpt_ovr(cpt_ovr),
    .rct_ovr_en(rct_ovr_en), .rct_ovr(rct_ovr), .reflost(reflost_s), .position(position),
    .band_start(band_start), .band_start_code(band_start_code), .band_abort(band_abort),
    .band_init(band_init), .band_pre_pos(band_pre_pos), .band_code(band_code),
    .band_done(band_done), .band_fail(band_fail), .landed_pos(landed_pos),
    .cal_start(cal_start), .cal_abort(cal_abort), .cal_init(cal_init), .cal_pre_pos(cal_pre_pos),
    .cal_fup(cal_fup), .cal_hold(cal_hold), .cal_rct(cal_rct), .cal_done(cal_done), .cal_fail(cal_fail),
    .cal_moved(cal_moved), .cal_slow(cal_slow),
    .ld_en(ld_en), .ld_clear(ld_clear), .ld_lock(lock), .ld_lol(lol),
    .init(INIT), .pre(PRE), .band(BAND), .cpt(CPT), .rct(RCT), .ratio(RATIO), .hold(hold_seq),
    .fup(FUP), .fail(fail), .state_o(state), .tries(tries));

  sielto_regs u_regs (
    .clk(CLK_CTRL), .rst_n(rst_n), .addr(BUS_ADDR), .wdata(BUS_WDATA), .we(BUS_WE),
    .rdata(BUS_RDATA), .ratio_n(ratio_n), .band_ovr_en(band_ovr_en), .band_ovr(band_ovr),
    .cpt_ovr_en(cpt_ovr_en), .cpt_ovr(cpt_ovr), .rct_ovr_en(rct_ovr_en), .rct_ovr(rct_ovr),
    .restart(restart), .lock(LOCK), .lol(lol), .fail(fail), .reflost(reflost_s),
    .position(position), .moved(cal_moved), .slow(cal_slow), .band(BAND), .cpt(CPT), .rct(RCT),
    .state(state), .tries(tries), .landed_pos(landed_pos));

  // the watchdog acts without CLK_CTRL: it holds the chain and clears LOCK itself
  assign HOLD    = hold_seq | reflost_wd;
  assign LOCK    = lock & ~reflost_wd;
  assign LOL     = lol;
  assign FAIL    = fail;
  assign REFLOST = reflost_wd;
endmodule
