// Honlo calibration constants

package honlo_cal_pkg;

  // Reference-cycle waits
  parameter int START_WAIT  = 8;
  parameter int READ_WAIT   = 2;
  parameter int SETTLE_WAIT = 4;

  // Search start and limits
  parameter int INITIAL_CODE     = 16;
  parameter int CODE_MAX         = 31;
  parameter int DECISIONS        = 6;
  // Place both early thresholds at 1.82 GHz (46 counts). The extracted core runs f(16) at 1.80, 1.76,
  // 1.84 and 1.80 GHz at tt, ss_hot, ss_cold and ff_cold, so 1.82 GHz clears every corner by about
  // 1% or more, and f(8) or f(24) clears it by more than 3%. Recheck both targets against the
  // extracted corner table.
  parameter int FIRST_TARGET     = 46;
  parameter int SECOND_TARGET    = 46;
  parameter int EARLY_TARGET_MAX = 46;

  // Raise fail when the chosen code's count departs from TARGET_FINAL by more than this (0.67%)
  parameter int FAIL_COUNTS      = 3;

  // Windows in reference cycles
  parameter int WINDOW_1     = 16;
  parameter int WINDOW_2     = 16;
  parameter int WINDOW_3     = 32;
  parameter int WINDOW_4     = 64;
  parameter int WINDOW_5     = 64;
  parameter int WINDOW_6     = 160;
  parameter int WINDOW_FINAL = 160;

  // Targets in div counts
  parameter int TARGET_3     = 90;
  parameter int TARGET_4     = 180;
  parameter int TARGET_5     = 180;
  parameter int TARGET_6     = 450;
  parameter int TARGET_FINAL = 450;

  // Code steps
  parameter int STEP_1 = 8;
  parameter int STEP_2 = 4;
  parameter int STEP_3 = 3;
  parameter int STEP_4 = 2;
  parameter int STEP_5 = 1;
  parameter int STEP_6 = 1;

  // Register widths
  parameter int COUNT_WIDTH = 10;
  parameter int TIMER_WIDTH = 8;

endpackage
