/* flip-flop library for the Verilog writer tests; the figures are made up for the test */
library (verilog_case) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  cell (belas_tgff_1) {
    area : 32.256;
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.02, 0.24");
          index_2 ("0.02, 0.24");
          values ("0.041, 0.052", "0.063, 0.047");
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.02, 0.24");
          index_2 ("0.02, 0.24");
          values ("0.071, 0.052", "0.033, 0.047");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.02, 0.24");
          index_2 ("0.02, 0.24");
          values ("-0.021, -0.012", "-0.033, -0.027");
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.02, 0.24");
          index_2 ("0.02, 0.24");
          values ("-0.005, -0.014", "-0.011, -0.009");
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
    }
    pin (CLKB) {
      direction : input;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay_3x3) {
          index_1 ("0.02, 0.06, 0.24");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.081, 0.092, 0.131", \
                  "0.085, 0.096, 0.137", \
                  "0.101, 0.112, 0.152");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.06, 0.24");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.091, 0.102, 0.141", "0.095, 0.106, 0.147", "0.111, 0.122, 0.162");
        }
      }
    }
  }
}
