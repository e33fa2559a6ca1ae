// ==============================================================================
// logic_pkg.sv        shared constants of the lane logic
// ==============================================================================

package logic_pkg;

  // Training word
  // Sent from a grant until the far lane is aligned, and as idle fill. It is no
  // rotation of itself and no 16-bit window of PRBS7, so neither a slipped copy
  // nor payload from the PRBS source can be taken for it.
  parameter logic [15:0] TrainingWord = 16'hE4B1;

  // Target count at reset
  // A window of 256 wclk is 4096 T, and each of the two counters sees one edge
  // every 64 ring half-periods, so the count is 128 T / (tau + offset). The reset
  // value trains tau to 0.75 T: round(128 T / (0.75 T + offset)) with the ring
  // offset measured at tt gives 169 for 5.5 ps (decoder_tb) as for the first
  // cut's 9.6 ps, and 171 with none.
  parameter int unsigned TargetReset = 169;

  // Calibration timing in wclk
  parameter int unsigned StartWait    = 24;
  parameter int unsigned SettleWait   = 8;
  parameter int unsigned WindowLength = 256;
  parameter int unsigned ReleaseWait  = 8;
  parameter int unsigned TrainingRun  = 4;

  // Register defaults in wclk
  parameter int unsigned PeriodReset       = 65536;
  parameter int unsigned GrantTimeoutReset = 2048;
  parameter int unsigned CalTimeoutReset   = 4096;

  // Payload pre-empted after this wait for a gap
  parameter int unsigned PreemptWait = 256;

endpackage
