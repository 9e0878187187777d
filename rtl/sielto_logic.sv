// Sielto's logic: sequencer, band search, calibration, lock detector, watchdog, registers.
module sielto_logic (
  input  logic        CLK_CTRL,    // REF / 4
  input  logic        CLK_WD,      // FB / 4
  input  logic        RST_N,       // asynchronous assert
  // REGISTER BUS (CLK_CTRL)
  input  logic [3:0]  BUS_ADDR,
  input  logic [7:0]  BUS_WDATA,
  input  logic        BUS_WE,
  output logic [7:0]  BUS_RDATA,
  // ANALOG SIDE
  input  logic [23:0] A,
  output logic        INIT,
  output logic [23:0] PRE,
  output logic [1:0]  BAND,
  output logic [3:0]  CPT,
  output logic [3:0]  RCT,
  output logic [2:0]  RATIO,
  output logic        HOLD,
  output logic        FUP,
  // FLAGS
  output logic        LOCK,
  output logic        LOL,
  output logic        FAIL,
  output logic        REFLOST
);
  // RESETS: asserted at once, released on each clock
  logic rst_ctrl_n, rst_wd_n;
  sielto_sync u_rst (.clk(CLK_CTRL), .rst_n(RST_N), .d(1'b1), .q(rst_ctrl_n));
  sielto_sync u_rst_wd (.clk(CLK_WD), .rst_n(RST_N), .d(1'b1), .q(rst_wd_n));

  // CHAIN POSITION: ones in A
  logic [23:0] a_s;
  logic [4:0]  position;
  sielto_sync #(.W(24)) u_a (.clk(CLK_CTRL), .rst_n(rst_ctrl_n), .d(A), .q(a_s));
  always_comb begin
    position = '0;
    for (int k = 0; k < 24; k++) position = position + 5'(a_s[k]);
  end

  // WATCHDOG
  logic reflost_wd, ref_ok_wd, reflost_s;
  sielto_refwatch u_wd (.clk_ctrl(CLK_CTRL), .rst_ctrl_n(rst_ctrl_n), .clk_wd(CLK_WD),
                        .rst_wd_n(rst_wd_n), .reflost(reflost_wd), .ref_ok(ref_ok_wd));
  sielto_sync u_reflost (.clk(CLK_CTRL), .rst_n(rst_ctrl_n), .d(reflost_wd), .q(reflost_s));

  // REGISTERS
  logic [3:0] ratio_n, cpt_ovr, rct_ovr, state;
  logic [1:0] band_ovr, tries;
  logic       band_ovr_en, cpt_ovr_en, rct_ovr_en, restart;
  logic       detector_lock, detector_lol, seq_fail, lock_valid, status_lock;

  // BAND SEARCH
  logic       band_start, band_abort, band_init, band_done, band_fail;
  logic [1:0] band_start_code, band_code;
  logic [4:0] band_pre_pos, landed_pos;
  sielto_band u_band (.clk(CLK_CTRL), .rst_n(rst_ctrl_n), .start(band_start), .abort(band_abort),
                      .start_code(band_start_code), .force_en(band_ovr_en), .position(position),
                      .init(band_init), .pre_pos(band_pre_pos), .code(band_code),
                      .done(band_done), .fail(band_fail), .landed_pos(landed_pos));

  // CALIBRATION
  logic       cal_start, cal_abort, cal_init, cal_fup, cal_hold, cal_done, cal_fail, cal_slow;
  logic [4:0] cal_pre_pos, cal_moved;
  logic [3:0] cal_rct;
  sielto_cal u_cal (.clk(CLK_CTRL), .rst_n(rst_ctrl_n), .start(cal_start), .abort(cal_abort),
                    .position(position), .init(cal_init), .pre_pos(cal_pre_pos), .fup(cal_fup),
                    .hold(cal_hold),
                    .rct(cal_rct), .done(cal_done), .fail(cal_fail),
                    .moved(cal_moved), .slow(cal_slow));

  // LOCK DETECTOR
  logic ld_en, ld_clear, ld_window;
  sielto_lockdet u_ld (.clk(CLK_CTRL), .rst_n(rst_ctrl_n), .en(ld_en), .clear(ld_clear),
                       .reflost(reflost_s), .position(position), .lock(detector_lock),
                       .lol(detector_lol), .window(ld_window));

  // SEQUENCER
  logic hold_seq;
  sielto_seq u_seq (
    .clk(CLK_CTRL), .rst_n(rst_ctrl_n), .restart(restart), .ratio_n(ratio_n),
    .band_ovr_en(band_ovr_en), .band_ovr(band_ovr), .cpt_ovr_en(cpt_ovr_en), .cpt_ovr(cpt_ovr),
    .rct_ovr_en(rct_ovr_en), .rct_ovr(rct_ovr), .reflost(reflost_s), .position(position),
    .band_start(band_start), .band_start_code(band_start_code), .band_abort(band_abort),
    .band_init(band_init), .band_pre_pos(band_pre_pos), .band_code(band_code),
    .band_done(band_done), .band_fail(band_fail), .landed_pos(landed_pos),
    .cal_start(cal_start), .cal_abort(cal_abort), .cal_init(cal_init), .cal_pre_pos(cal_pre_pos),
    .cal_fup(cal_fup), .cal_hold(cal_hold), .cal_rct(cal_rct), .cal_done(cal_done),
    .cal_fail(cal_fail), .cal_moved(cal_moved), .cal_slow(cal_slow),
    .ld_en(ld_en), .ld_clear(ld_clear), .ld_lock(detector_lock), .ld_lol(detector_lol),
    .ld_window(ld_window), .lock_valid(lock_valid),
    .init(INIT), .pre(PRE), .band(BAND), .cpt(CPT), .rct(RCT), .ratio(RATIO), .hold(hold_seq),
    .fup(FUP), .fail(seq_fail), .state_o(state), .tries(tries));

  sielto_regs u_regs (
    .clk(CLK_CTRL), .rst_n(rst_ctrl_n), .addr(BUS_ADDR), .wdata(BUS_WDATA), .we(BUS_WE),
    .rdata(BUS_RDATA), .ratio_n(ratio_n), .band_ovr_en(band_ovr_en), .band_ovr(band_ovr),
    .cpt_ovr_en(cpt_ovr_en), .cpt_ovr(cpt_ovr), .rct_ovr_en(rct_ovr_en), .rct_ovr(rct_ovr),
    .restart(restart), .lock(status_lock), .lol(detector_lol), .fail(seq_fail),
    .reflost(reflost_s), .position(position), .moved(cal_moved), .slow(cal_slow), .band(BAND),
    .cpt(CPT), .rct(RCT), .state(state), .tries(tries), .landed_pos(landed_pos));

  // FLAGS: the watchdog holds the chain and clears LOCK without CLK_CTRL
  (* keep *) logic lock_ctrl_n;                       // CLK_CTRL terms, ahead of the port gate
  assign lock_ctrl_n = ~(detector_lock & lock_valid);
  assign HOLD        = hold_seq | ~ref_ok_wd;         // one gate after the watchdog
  assign LOCK        = ~(lock_ctrl_n | reflost_wd);   // one gate after the watchdog
  assign status_lock = ~lock_ctrl_n & ~reflost_s;     // synchronised terms only
  assign LOL         = detector_lol;
  assign FAIL        = seq_fail;
  assign REFLOST     = reflost_wd;
endmodule
