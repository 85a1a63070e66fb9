/* latch library for the Verilog writer tests; the figures are made up for the test */
library (verilog_case) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  cell (belas_dicelat_1) {
    area : 49.152;
    latch (IQ, IQN) {
      enable : "CLK0";
      data_in : "D";
    }
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK0";
        timing_type : setup_falling;
        rise_constraint (constraint_2x2) {
          index_1 ("0.02, 0.24");
          index_2 ("0.02, 0.24");
          values ("0.155, 0.296", "0.253, 0.391");
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.02, 0.24");
          index_2 ("0.02, 0.24");
          values ("0.534, 0.405", "0.403, 0.272");
        }
      }
      timing () {
        related_pin : "CLK0";
        timing_type : hold_falling;
        rise_constraint (constraint_2x2) {
          index_1 ("0.02, 0.24");
          index_2 ("0.02, 0.24");
          values ("-0.148, -0.281", "-0.247, -0.380");
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.02, 0.24");
          index_2 ("0.02, 0.24");
          values ("-0.392, -0.396", "-0.525, -0.263");
        }
      }
    }
    pin (CLK0) {
      direction : input;
      clock : true;
    }
    pin (CLKB0) {
      direction : input;
    }
    pin (CLK1) {
      direction : input;
    }
    pin (CLKB1) {
      direction : input;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          index_1 ("0.02, 0.06, 0.24");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.290, 0.313, 0.374", "0.308, 0.330, 0.392", "0.389, 0.411, 0.473");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.06, 0.24");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.371, 0.394, 0.452", "0.391, 0.414, 0.472", "0.504, 0.527, 0.585");
        }
      }
      timing () {
        related_pin : "CLK0";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_3x3) {
          index_1 ("0.02, 0.06, 0.24");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.238, 0.260, 0.322", "0.257, 0.279, 0.340", "0.370, 0.393, 0.454");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.06, 0.24");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.216, 0.238, 0.296", "0.234, 0.257, 0.315", "0.339, 0.361, 0.419");
        }
      }
    }
  }
}
