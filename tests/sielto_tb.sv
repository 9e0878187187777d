// Bench top: the logic, and the trim table read on its own for the expected entry.
`timescale 1ns / 1ps
module sielto_tb
  import sielto_trim_pkg::*;
(
  input  logic        CLK_CTRL,
  input  logic        CLK_WD,
  input  logic        RST_N,
  input  logic [3:0]  BUS_ADDR,
  input  logic [7:0]  BUS_WDATA,
  input  logic        BUS_WE,
  output logic [7:0]  BUS_RDATA,
  input  logic [23:0] A,
  output logic        INIT,
  output logic [23:0] PRE,
  output logic [1:0]  BAND,
  output logic [3:0]  CPT,
  output logic [3:0]  RCT,
  output logic [2:0]  RATIO,
  output logic        HOLD,
  output logic        FUP,
  output logic        LOCK,
  output logic        LOL,
  output logic        FAIL,
  output logic        REFLOST,
  // table probe
  input  logic [2:0]  P_RATIO,
  input  logic        P_SLOW,
  input  logic [4:0]  P_MOVED,
  input  logic [1:0]  P_BAND,
  input  logic [4:0]  P_POS,
  output logic [3:0]  P_CPT,
  output logic [3:0]  P_RCT,
  output logic [3:0]  K_RCT,        // CAL_RCT
  output logic [3:0]  K_RCT_SLOW,   // CAL_RCT_SLOW
  output logic [4:0]  K_PRESET,     // CAL_PRESET
  output logic [7:0]  K_CYCLES      // CAL_CYCLES
);
  sielto_logic dut (.*);

  assign P_CPT      = trim_cpt(P_RATIO, P_SLOW, P_MOVED, P_BAND, P_POS);
  assign P_RCT      = trim_rct(P_RATIO, P_SLOW, P_MOVED, P_BAND, P_POS);
  assign K_RCT      = CAL_RCT;
  assign K_RCT_SLOW = CAL_RCT_SLOW;
  assign K_PRESET   = CAL_PRESET;
  assign K_CYCLES   = 8'(CAL_CYCLES);
endmodule
