// Calibration constants with unequal early targets

package targets_pkg;

  parameter int INITIAL_CODE  = 16;
  parameter int FIRST_TARGET  = 44;
  parameter int SECOND_TARGET = 47;
  parameter int TARGET_3      = 90;

endpackage
