// Calibration constants with a garbled second target

package targets_pkg;

  parameter int FIRST_TARGET  = 44;
  parameter int SECOND_TARGET = forty_seven;

endpackage
