/* belas_col8_tgff library for the Verilog writer tests; the figures are made up for the test */
library (verilog_col8_case) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);

  input_threshold_pct_rise : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  input_threshold_pct_fall : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;

  nom_process : 1;
  nom_voltage : 1.2;
  nom_temperature : 27;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  operating_conditions (tt_1p20V_27C) {
    process_corner : "tt";
    process : 1;
    voltage : 1.2;
    temperature : 27;
  }
  default_operating_conditions : tt_1p20V_27C;

  lu_table_template (column_delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0200, 0.2400");
    index_2 ("0.002000, 0.040000");
  }

  lu_table_template (column_constraint_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0200, 0.2400");
    index_2 ("0.0200, 0.2400");
  }

  power_lut_template (column_energy_2x2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0200, 0.2400");
    index_2 ("0.002000, 0.040000");
  }

  power_lut_template (column_energy_2) {
    variable_1 : input_transition_time;
    index_1 ("0.0200, 0.2400");
  }

  cell (belas_col8_tgff) {
    area : 330;
    cell_leakage_power : 1.00000;
    leakage_power () { when : "!D0 & !CK & !Q0"; value : 1.00000; }
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    ff (IQ0, IQN0) { clocked_on : "CK"; next_state : "D0"; }
    ff (IQ1, IQN1) { clocked_on : "CK"; next_state : "D1"; }
    ff (IQ2, IQN2) { clocked_on : "CK"; next_state : "D2"; }
    ff (IQ3, IQN3) { clocked_on : "CK"; next_state : "D3"; }
    ff (IQ4, IQN4) { clocked_on : "CK"; next_state : "D4"; }
    ff (IQ5, IQN5) { clocked_on : "CK"; next_state : "D5"; }
    ff (IQ6, IQN6) { clocked_on : "CK"; next_state : "D6"; }
    ff (IQ7, IQN7) { clocked_on : "CK"; next_state : "D7"; }
    pin (D0) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.008200;
      rise_capacitance : 0.008200;
      fall_capacitance : 0.008200;
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (column_constraint_2x2) {
          index_1 ("0.0200, 0.2400");
          index_2 ("0.0200, 0.2400");
          values ( \
            "-0.02700, -0.03700", \
            "-0.00700, -0.01700" );
        }
        fall_constraint (column_constraint_2x2) {
          index_1 ("0.0200, 0.2400");
          index_2 ("0.0200, 0.2400");
          values ( \
            "-0.03000, -0.04000", \
            "-0.01000, -0.02000" );
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_rising;
        rise_constraint (column_constraint_2x2) {
          index_1 ("0.0200, 0.2400");
          index_2 ("0.0200, 0.2400");
          values ( \
            "0.06300, 0.05300", \
            "0.08300, 0.07300" );
        }
        fall_constraint (column_constraint_2x2) {
          index_1 ("0.0200, 0.2400");
          index_2 ("0.0200, 0.2400");
          values ( \
            "0.06000, 0.05000", \
            "0.08000, 0.07000" );
        }
      }
      internal_power () {
        when : "!CK";
        related_pg_pin : VDD;
        rise_power (column_energy_2) {
          index_1 ("0.0200, 0.2400");
          values ( \
            "0.0020000, 0.0020000" );
        }
        fall_power (column_energy_2) {
          index_1 ("0.0200, 0.2400");
          values ( \
            "0.0020000, 0.0020000" );
        }
      }
      internal_power () {
        when : "CK";
        related_pg_pin : VDD;
        rise_power (column_energy_2) {
          index_1 ("0.0200, 0.2400");
          values ( \
            "0.0020000, 0.0020000" );
        }
        fall_power (column_energy_2) {
          index_1 ("0.0200, 0.2400");
          values ( \
            "0.0020000, 0.0020000" );
        }
      }
    }
    pin (D1) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.008200;
      rise_capacitance : 0.008200;
      fall_capacitance : 0.008200;
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (column_constraint_2x2) {
          index_1 ("0.0200, 0.2400");
          index_2 ("0.0200, 0.2400");
          values ( \
            "-0.02600, -0.03600", \
            "-0.00600, -0.01600" );
        }
        fall_constraint (column_constraint_2x2) {
          index_1 ("0.0200, 0.2400");
          index_2 ("0.0200, 0.2400");
          values ( \
            "-0.02900, -0.03900", \
            "-0.00900, -0.01900" );
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_rising;
        rise_constraint (column_constraint_2x2) {
          index_1 ("0.0200, 0.2400");
          index_2 ("0.0200, 0.2400");
          values ( \
            "0.06400, 0.05400", \
            "0.08400, 0.07400" );
        }
        fall_constraint (column_constraint_2x2) {
          index_1 ("0.0200, 0.2400");
          index_2 ("0.0200, 0.2400");
          values ( \
            "0.06100, 0.05100", \
            "0.08100, 0.07100" );
        }
      }
      internal_power () {
        when : "!CK";
        related_pg_pin : VDD;
        rise_power (column_energy_2) {
          index_1 ("0.0200, 0.2400");
          values ( \
            "0.0020000, 0.0020000" );
        }
        fall_power (column_energy_2) {
          index_1 ("0.0200, 0.2400");
          values ( \
            "0.0020000, 0.0020000" );
        }
      }
      internal_power () {
        when : "CK";
        related_pg_pin : VDD;
        rise_power (column_energy_2) {
          index_1 ("0.0200, 0.2400");
          values ( \
            "0.0020000, 0.0020000" );
        }
        fall_power (column_energy_2) {
          index_1 ("0.0200, 0.2400");
          values ( \
            "0.0020000, 0.0020000" );
        }
      }
    }
    pin (D2) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.008200;
      rise_capacitance : 0.008200;
      fall_capacitance : 0.008200;
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (column_constraint_2x2) {
          index_1 ("0.0200, 0.2400");
          index_2 ("0.0200, 0.2400");
          values ( \
            "-0.02500, -0.03500", \
            "-0.00500, -0.01500" );
        }
        fall_constraint (column_constraint_2x2) {
          index_1 ("0.0200, 0.2400");
          index_2 ("0.0200, 0.2400");
          values ( \
            "-0.02800, -0.03800", \
            "-0.00800, -0.01800" );
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_rising;
        rise_constraint (column_constraint_2x2) {
          index_1 ("0.0200, 0.2400");
          index_2 ("0.0200, 0.2400");
          values ( \
            "0.06500, 0.05500", \
            "0.08500, 0.07500" );
        }
        fall_constraint (column_constraint_2x2) {
          index_1 ("0.0200, 0.2400");
          index_2 ("0.0200, 0.2400");
          values ( \
            "0.06200, 0.05200", \
            "0.08200, 0.07200" );
        }
      }
      internal_power () {
        when : "!CK";
        related_pg_pin : VDD;
        rise_power (column_energy_2) {
          index_1 ("0.0200, 0.2400");
          values ( \
            "0.0020000, 0.0020000" );
        }
        fall_power (column_energy_2) {
          index_1 ("0.0200, 0.2400");
          values ( \
            "0.0020000, 0.0020000" );
        }
      }
      internal_power () {
        when : "CK";
        related_pg_pin : VDD;
        rise_power (column_energy_2) {
          index_1 ("0.0200, 0.2400");
          values ( \
            "0.0020000, 0.0020000" );
        }
        fall_power (column_energy_2) {
          index_1 ("0.0200, 0.2400");
          values ( \
            "0.0020000, 0.0020000" );
        }
      }
    }
    pin (D3) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.008200;
      rise_capacitance : 0.008200;
      fall_capacitance : 0.008200;
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (column_constraint_2x2) {
          index_1 ("0.0200, 0.2400");
          index_2 ("0.0200, 0.2400");
          values ( \
            "-0.02400, -0.03400", \
            "-0.00400, -0.01400" );
        }
        fall_constraint (column_constraint_2x2) {
          index_1 ("0.0200, 0.2400");
          index_2 ("0.0200, 0.2400");
          values ( \
            "-0.02700, -0.03700", \
            "-0.00700, -0.01700" );
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_rising;
        rise_constraint (column_constraint_2x2) {
          index_1 ("0.0200, 0.2400");
          index_2 ("0.0200, 0.2400");
          values ( \
            "0.06600, 0.05600", \
            "0.08600, 0.07600" );
        }
        fall_constraint (column_constraint_2x2) {
          index_1 ("0.0200, 0.2400");
          index_2 ("0.0200, 0.2400");
          values ( \
            "0.06300, 0.05300", \
            "0.08300, 0.07300" );
        }
      }
      internal_power () {
        when : "!CK";
        related_pg_pin : VDD;
        rise_power (column_energy_2) {
          index_1 ("0.0200, 0.2400");
          values ( \
            "0.0020000, 0.0020000" );
        }
        fall_power (column_energy_2) {
          index_1 ("0.0200, 0.2400");
          values ( \
            "0.0020000, 0.0020000" );
        }
      }
      internal_power () {
        when : "CK";
        related_pg_pin : VDD;
        rise_power (column_energy_2) {
          index_1 ("0.0200, 0.2400");
          values ( \
            "0.0020000, 0.0020000" );
        }
        fall_power (column_energy_2) {
          index_1 ("0.0200, 0.2400");
          values ( \
            "0.0020000, 0.0020000" );
        }
      }
    }
    pin (D4) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.008200;
      rise_capacitance : 0.008200;
      fall_capacitance : 0.008200;
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (column_constraint_2x2) {
          index_1 ("0.0200, 0.2400");
          index_2 ("0.0200, 0.2400");
          values ( \
            "-0.02300, -0.03300", \
            "-0.00300, -0.01300" );
        }
        fall_constraint (column_constraint_2x2) {
          index_1 ("0.0200, 0.2400");
          index_2 ("0.0200, 0.2400");
          values ( \
            "-0.02600, -0.03600", \
            "-0.00600, -0.01600" );
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_rising;
        rise_constraint (column_constraint_2x2) {
          index_1 ("0.0200, 0.2400");
          index_2 ("0.0200, 0.2400");
          values ( \
            "0.06700, 0.05700", \
            "0.08700, 0.07700" );
        }
        fall_constraint (column_constraint_2x2) {
          index_1 ("0.0200, 0.2400");
          index_2 ("0.0200, 0.2400");
          values ( \
            "0.06400, 0.05400", \
            "0.08400, 0.07400" );
        }
      }
      internal_power () {
        when : "!CK";
        related_pg_pin : VDD;
        rise_power (column_energy_2) {
          index_1 ("0.0200, 0.2400");
          values ( \
            "0.0020000, 0.0020000" );
        }
        fall_power (column_energy_2) {
          index_1 ("0.0200, 0.2400");
          values ( \
            "0.0020000, 0.0020000" );
        }
      }
      internal_power () {
        when : "CK";
        related_pg_pin : VDD;
        rise_power (column_energy_2) {
          index_1 ("0.0200, 0.2400");
          values ( \
            "0.0020000, 0.0020000" );
        }
        fall_power (column_energy_2) {
          index_1 ("0.0200, 0.2400");
          values ( \
            "0.0020000, 0.0020000" );
        }
      }
    }
    pin (D5) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.008200;
      rise_capacitance : 0.008200;
      fall_capacitance : 0.008200;
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (column_constraint_2x2) {
          index_1 ("0.0200, 0.2400");
          index_2 ("0.0200, 0.2400");
          values ( \
            "-0.02200, -0.03200", \
            "-0.00200, -0.01200" );
        }
        fall_constraint (column_constraint_2x2) {
          index_1 ("0.0200, 0.2400");
          index_2 ("0.0200, 0.2400");
          values ( \
            "-0.02500, -0.03500", \
            "-0.00500, -0.01500" );
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_rising;
        rise_constraint (column_constraint_2x2) {
          index_1 ("0.0200, 0.2400");
          index_2 ("0.0200, 0.2400");
          values ( \
            "0.06800, 0.05800", \
            "0.08800, 0.07800" );
        }
        fall_constraint (column_constraint_2x2) {
          index_1 ("0.0200, 0.2400");
          index_2 ("0.0200, 0.2400");
          values ( \
            "0.06500, 0.05500", \
            "0.08500, 0.07500" );
        }
      }
      internal_power () {
        when : "!CK";
        related_pg_pin : VDD;
        rise_power (column_energy_2) {
          index_1 ("0.0200, 0.2400");
          values ( \
            "0.0020000, 0.0020000" );
        }
        fall_power (column_energy_2) {
          index_1 ("0.0200, 0.2400");
          values ( \
            "0.0020000, 0.0020000" );
        }
      }
      internal_power () {
        when : "CK";
        related_pg_pin : VDD;
        rise_power (column_energy_2) {
          index_1 ("0.0200, 0.2400");
          values ( \
            "0.0020000, 0.0020000" );
        }
        fall_power (column_energy_2) {
          index_1 ("0.0200, 0.2400");
          values ( \
            "0.0020000, 0.0020000" );
        }
      }
    }
    pin (D6) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.008200;
      rise_capacitance : 0.008200;
      fall_capacitance : 0.008200;
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (column_constraint_2x2) {
          index_1 ("0.0200, 0.2400");
          index_2 ("0.0200, 0.2400");
          values ( \
            "-0.02100, -0.03100", \
            "-0.00100, -0.01100" );
        }
        fall_constraint (column_constraint_2x2) {
          index_1 ("0.0200, 0.2400");
          index_2 ("0.0200, 0.2400");
          values ( \
            "-0.02400, -0.03400", \
            "-0.00400, -0.01400" );
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_rising;
        rise_constraint (column_constraint_2x2) {
          index_1 ("0.0200, 0.2400");
          index_2 ("0.0200, 0.2400");
          values ( \
            "0.06900, 0.05900", \
            "0.08900, 0.07900" );
        }
        fall_constraint (column_constraint_2x2) {
          index_1 ("0.0200, 0.2400");
          index_2 ("0.0200, 0.2400");
          values ( \
            "0.06600, 0.05600", \
            "0.08600, 0.07600" );
        }
      }
      internal_power () {
        when : "!CK";
        related_pg_pin : VDD;
        rise_power (column_energy_2) {
          index_1 ("0.0200, 0.2400");
          values ( \
            "0.0020000, 0.0020000" );
        }
        fall_power (column_energy_2) {
          index_1 ("0.0200, 0.2400");
          values ( \
            "0.0020000, 0.0020000" );
        }
      }
      internal_power () {
        when : "CK";
        related_pg_pin : VDD;
        rise_power (column_energy_2) {
          index_1 ("0.0200, 0.2400");
          values ( \
            "0.0020000, 0.0020000" );
        }
        fall_power (column_energy_2) {
          index_1 ("0.0200, 0.2400");
          values ( \
            "0.0020000, 0.0020000" );
        }
      }
    }
    pin (D7) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.008200;
      rise_capacitance : 0.008200;
      fall_capacitance : 0.008200;
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (column_constraint_2x2) {
          index_1 ("0.0200, 0.2400");
          index_2 ("0.0200, 0.2400");
          values ( \
            "-0.02000, -0.03000", \
            "0.00000, -0.01000" );
        }
        fall_constraint (column_constraint_2x2) {
          index_1 ("0.0200, 0.2400");
          index_2 ("0.0200, 0.2400");
          values ( \
            "-0.02300, -0.03300", \
            "-0.00300, -0.01300" );
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_rising;
        rise_constraint (column_constraint_2x2) {
          index_1 ("0.0200, 0.2400");
          index_2 ("0.0200, 0.2400");
          values ( \
            "0.07000, 0.06000", \
            "0.09000, 0.08000" );
        }
        fall_constraint (column_constraint_2x2) {
          index_1 ("0.0200, 0.2400");
          index_2 ("0.0200, 0.2400");
          values ( \
            "0.06700, 0.05700", \
            "0.08700, 0.07700" );
        }
      }
      internal_power () {
        when : "!CK";
        related_pg_pin : VDD;
        rise_power (column_energy_2) {
          index_1 ("0.0200, 0.2400");
          values ( \
            "0.0020000, 0.0020000" );
        }
        fall_power (column_energy_2) {
          index_1 ("0.0200, 0.2400");
          values ( \
            "0.0020000, 0.0020000" );
        }
      }
      internal_power () {
        when : "CK";
        related_pg_pin : VDD;
        rise_power (column_energy_2) {
          index_1 ("0.0200, 0.2400");
          values ( \
            "0.0020000, 0.0020000" );
        }
        fall_power (column_energy_2) {
          index_1 ("0.0200, 0.2400");
          values ( \
            "0.0020000, 0.0020000" );
        }
      }
    }
    pin (CK) {
      direction : input;
      clock : true;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.006900;
      rise_capacitance : 0.006900;
      fall_capacitance : 0.006900;
      internal_power () {
        related_pg_pin : VDD;
        rise_power (column_energy_2) {
          index_1 ("0.0200, 0.2400");
          values ( \
            "0.1400000, 0.1400000" );
        }
        fall_power (column_energy_2) {
          index_1 ("0.0200, 0.2400");
          values ( \
            "0.1400000, 0.1400000" );
        }
      }
    }
    pin (Q0) {
      direction : output;
      function : "IQ0";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.040000;
      timing () {
        related_pin : "CK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (column_delay_2x2) {
          index_1 ("0.0200, 0.2400");
          index_2 ("0.002000, 0.040000");
          values ( \
            "0.20500, 0.24500", \
            "0.21500, 0.25500" );
        }
        rise_transition (column_delay_2x2) {
          index_1 ("0.0200, 0.2400");
          index_2 ("0.002000, 0.040000");
          values ( \
            "0.04000, 0.04100", \
            "0.04100, 0.04200" );
        }
        cell_fall (column_delay_2x2) {
          index_1 ("0.0200, 0.2400");
          index_2 ("0.002000, 0.040000");
          values ( \
            "0.20000, 0.24000", \
            "0.21000, 0.25000" );
        }
        fall_transition (column_delay_2x2) {
          index_1 ("0.0200, 0.2400");
          index_2 ("0.002000, 0.040000");
          values ( \
            "0.04000, 0.04100", \
            "0.04100, 0.04200" );
        }
      }
      internal_power () {
        related_pin : "CK";
        related_pg_pin : VDD;
        rise_power (column_energy_2x2) {
          index_1 ("0.0200, 0.2400");
          index_2 ("0.002000, 0.040000");
          values ( \
            "0.2000000, 0.2000000", \
            "0.2000000, 0.2000000" );
        }
        fall_power (column_energy_2x2) {
          index_1 ("0.0200, 0.2400");
          index_2 ("0.002000, 0.040000");
          values ( \
            "0.2000000, 0.2000000", \
            "0.2000000, 0.2000000" );
        }
      }
    }
    pin (Q1) {
      direction : output;
      function : "IQ1";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.040000;
      timing () {
        related_pin : "CK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (column_delay_2x2) {
          index_1 ("0.0200, 0.2400");
          index_2 ("0.002000, 0.040000");
          values ( \
            "0.20600, 0.24600", \
            "0.21600, 0.25600" );
        }
        rise_transition (column_delay_2x2) {
          index_1 ("0.0200, 0.2400");
          index_2 ("0.002000, 0.040000");
          values ( \
            "0.04000, 0.04100", \
            "0.04100, 0.04200" );
        }
        cell_fall (column_delay_2x2) {
          index_1 ("0.0200, 0.2400");
          index_2 ("0.002000, 0.040000");
          values ( \
            "0.20100, 0.24100", \
            "0.21100, 0.25100" );
        }
        fall_transition (column_delay_2x2) {
          index_1 ("0.0200, 0.2400");
          index_2 ("0.002000, 0.040000");
          values ( \
            "0.04000, 0.04100", \
            "0.04100, 0.04200" );
        }
      }
      internal_power () {
        related_pin : "CK";
        related_pg_pin : VDD;
        rise_power (column_energy_2x2) {
          index_1 ("0.0200, 0.2400");
          index_2 ("0.002000, 0.040000");
          values ( \
            "0.2000000, 0.2000000", \
            "0.2000000, 0.2000000" );
        }
        fall_power (column_energy_2x2) {
          index_1 ("0.0200, 0.2400");
          index_2 ("0.002000, 0.040000");
          values ( \
            "0.2000000, 0.2000000", \
            "0.2000000, 0.2000000" );
        }
      }
    }
    pin (Q2) {
      direction : output;
      function : "IQ2";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.040000;
      timing () {
        related_pin : "CK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (column_delay_2x2) {
          index_1 ("0.0200, 0.2400");
          index_2 ("0.002000, 0.040000");
          values ( \
            "0.20700, 0.24700", \
            "0.21700, 0.25700" );
        }
        rise_transition (column_delay_2x2) {
          index_1 ("0.0200, 0.2400");
          index_2 ("0.002000, 0.040000");
          values ( \
            "0.04000, 0.04100", \
            "0.04100, 0.04200" );
        }
        cell_fall (column_delay_2x2) {
          index_1 ("0.0200, 0.2400");
          index_2 ("0.002000, 0.040000");
          values ( \
            "0.20200, 0.24200", \
            "0.21200, 0.25200" );
        }
        fall_transition (column_delay_2x2) {
          index_1 ("0.0200, 0.2400");
          index_2 ("0.002000, 0.040000");
          values ( \
            "0.04000, 0.04100", \
            "0.04100, 0.04200" );
        }
      }
      internal_power () {
        related_pin : "CK";
        related_pg_pin : VDD;
        rise_power (column_energy_2x2) {
          index_1 ("0.0200, 0.2400");
          index_2 ("0.002000, 0.040000");
          values ( \
            "0.2000000, 0.2000000", \
            "0.2000000, 0.2000000" );
        }
        fall_power (column_energy_2x2) {
          index_1 ("0.0200, 0.2400");
          index_2 ("0.002000, 0.040000");
          values ( \
            "0.2000000, 0.2000000", \
            "0.2000000, 0.2000000" );
        }
      }
    }
    pin (Q3) {
      direction : output;
      function : "IQ3";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.040000;
      timing () {
        related_pin : "CK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (column_delay_2x2) {
          index_1 ("0.0200, 0.2400");
          index_2 ("0.002000, 0.040000");
          values ( \
            "0.20800, 0.24800", \
            "0.21800, 0.25800" );
        }
        rise_transition (column_delay_2x2) {
          index_1 ("0.0200, 0.2400");
          index_2 ("0.002000, 0.040000");
          values ( \
            "0.04000, 0.04100", \
            "0.04100, 0.04200" );
        }
        cell_fall (column_delay_2x2) {
          index_1 ("0.0200, 0.2400");
          index_2 ("0.002000, 0.040000");
          values ( \
            "0.20300, 0.24300", \
            "0.21300, 0.25300" );
        }
        fall_transition (column_delay_2x2) {
          index_1 ("0.0200, 0.2400");
          index_2 ("0.002000, 0.040000");
          values ( \
            "0.04000, 0.04100", \
            "0.04100, 0.04200" );
        }
      }
      internal_power () {
        related_pin : "CK";
        related_pg_pin : VDD;
        rise_power (column_energy_2x2) {
          index_1 ("0.0200, 0.2400");
          index_2 ("0.002000, 0.040000");
          values ( \
            "0.2000000, 0.2000000", \
            "0.2000000, 0.2000000" );
        }
        fall_power (column_energy_2x2) {
          index_1 ("0.0200, 0.2400");
          index_2 ("0.002000, 0.040000");
          values ( \
            "0.2000000, 0.2000000", \
            "0.2000000, 0.2000000" );
        }
      }
    }
    pin (Q4) {
      direction : output;
      function : "IQ4";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.040000;
      timing () {
        related_pin : "CK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (column_delay_2x2) {
          index_1 ("0.0200, 0.2400");
          index_2 ("0.002000, 0.040000");
          values ( \
            "0.20900, 0.24900", \
            "0.21900, 0.25900" );
        }
        rise_transition (column_delay_2x2) {
          index_1 ("0.0200, 0.2400");
          index_2 ("0.002000, 0.040000");
          values ( \
            "0.04000, 0.04100", \
            "0.04100, 0.04200" );
        }
        cell_fall (column_delay_2x2) {
          index_1 ("0.0200, 0.2400");
          index_2 ("0.002000, 0.040000");
          values ( \
            "0.20400, 0.24400", \
            "0.21400, 0.25400" );
        }
        fall_transition (column_delay_2x2) {
          index_1 ("0.0200, 0.2400");
          index_2 ("0.002000, 0.040000");
          values ( \
            "0.04000, 0.04100", \
            "0.04100, 0.04200" );
        }
      }
      internal_power () {
        related_pin : "CK";
        related_pg_pin : VDD;
        rise_power (column_energy_2x2) {
          index_1 ("0.0200, 0.2400");
          index_2 ("0.002000, 0.040000");
          values ( \
            "0.2000000, 0.2000000", \
            "0.2000000, 0.2000000" );
        }
        fall_power (column_energy_2x2) {
          index_1 ("0.0200, 0.2400");
          index_2 ("0.002000, 0.040000");
          values ( \
            "0.2000000, 0.2000000", \
            "0.2000000, 0.2000000" );
        }
      }
    }
    pin (Q5) {
      direction : output;
      function : "IQ5";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.040000;
      timing () {
        related_pin : "CK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (column_delay_2x2) {
          index_1 ("0.0200, 0.2400");
          index_2 ("0.002000, 0.040000");
          values ( \
            "0.21000, 0.25000", \
            "0.22000, 0.26000" );
        }
        rise_transition (column_delay_2x2) {
          index_1 ("0.0200, 0.2400");
          index_2 ("0.002000, 0.040000");
          values ( \
            "0.04000, 0.04100", \
            "0.04100, 0.04200" );
        }
        cell_fall (column_delay_2x2) {
          index_1 ("0.0200, 0.2400");
          index_2 ("0.002000, 0.040000");
          values ( \
            "0.20500, 0.24500", \
            "0.21500, 0.25500" );
        }
        fall_transition (column_delay_2x2) {
          index_1 ("0.0200, 0.2400");
          index_2 ("0.002000, 0.040000");
          values ( \
            "0.04000, 0.04100", \
            "0.04100, 0.04200" );
        }
      }
      internal_power () {
        related_pin : "CK";
        related_pg_pin : VDD;
        rise_power (column_energy_2x2) {
          index_1 ("0.0200, 0.2400");
          index_2 ("0.002000, 0.040000");
          values ( \
            "0.2000000, 0.2000000", \
            "0.2000000, 0.2000000" );
        }
        fall_power (column_energy_2x2) {
          index_1 ("0.0200, 0.2400");
          index_2 ("0.002000, 0.040000");
          values ( \
            "0.2000000, 0.2000000", \
            "0.2000000, 0.2000000" );
        }
      }
    }
    pin (Q6) {
      direction : output;
      function : "IQ6";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.040000;
      timing () {
        related_pin : "CK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (column_delay_2x2) {
          index_1 ("0.0200, 0.2400");
          index_2 ("0.002000, 0.040000");
          values ( \
            "0.21100, 0.25100", \
            "0.22100, 0.26100" );
        }
        rise_transition (column_delay_2x2) {
          index_1 ("0.0200, 0.2400");
          index_2 ("0.002000, 0.040000");
          values ( \
            "0.04000, 0.04100", \
            "0.04100, 0.04200" );
        }
        cell_fall (column_delay_2x2) {
          index_1 ("0.0200, 0.2400");
          index_2 ("0.002000, 0.040000");
          values ( \
            "0.20600, 0.24600", \
            "0.21600, 0.25600" );
        }
        fall_transition (column_delay_2x2) {
          index_1 ("0.0200, 0.2400");
          index_2 ("0.002000, 0.040000");
          values ( \
            "0.04000, 0.04100", \
            "0.04100, 0.04200" );
        }
      }
      internal_power () {
        related_pin : "CK";
        related_pg_pin : VDD;
        rise_power (column_energy_2x2) {
          index_1 ("0.0200, 0.2400");
          index_2 ("0.002000, 0.040000");
          values ( \
            "0.2000000, 0.2000000", \
            "0.2000000, 0.2000000" );
        }
        fall_power (column_energy_2x2) {
          index_1 ("0.0200, 0.2400");
          index_2 ("0.002000, 0.040000");
          values ( \
            "0.2000000, 0.2000000", \
            "0.2000000, 0.2000000" );
        }
      }
    }
    pin (Q7) {
      direction : output;
      function : "IQ7";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.040000;
      timing () {
        related_pin : "CK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (column_delay_2x2) {
          index_1 ("0.0200, 0.2400");
          index_2 ("0.002000, 0.040000");
          values ( \
            "0.21200, 0.25200", \
            "0.22200, 0.26200" );
        }
        rise_transition (column_delay_2x2) {
          index_1 ("0.0200, 0.2400");
          index_2 ("0.002000, 0.040000");
          values ( \
            "0.04000, 0.04100", \
            "0.04100, 0.04200" );
        }
        cell_fall (column_delay_2x2) {
          index_1 ("0.0200, 0.2400");
          index_2 ("0.002000, 0.040000");
          values ( \
            "0.20700, 0.24700", \
            "0.21700, 0.25700" );
        }
        fall_transition (column_delay_2x2) {
          index_1 ("0.0200, 0.2400");
          index_2 ("0.002000, 0.040000");
          values ( \
            "0.04000, 0.04100", \
            "0.04100, 0.04200" );
        }
      }
      internal_power () {
        related_pin : "CK";
        related_pg_pin : VDD;
        rise_power (column_energy_2x2) {
          index_1 ("0.0200, 0.2400");
          index_2 ("0.002000, 0.040000");
          values ( \
            "0.2000000, 0.2000000", \
            "0.2000000, 0.2000000" );
        }
        fall_power (column_energy_2x2) {
          index_1 ("0.0200, 0.2400");
          index_2 ("0.002000, 0.040000");
          values ( \
            "0.2000000, 0.2000000", \
            "0.2000000, 0.2000000" );
        }
      }
    }
  }

}
