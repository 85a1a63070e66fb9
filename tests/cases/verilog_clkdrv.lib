/* belas_clkdrv_20 library for the Verilog writer tests; the figures are made up for the test */
library (verilog_clkdrv_case) {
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

  lu_table_template (driver_delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0200, 0.0600, 0.2400");
    index_2 ("0.035000, 0.070000, 0.140000");
  }

  power_lut_template (driver_energy_3x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0200, 0.0600, 0.2400");
    index_2 ("0.035000, 0.070000, 0.140000");
  }

  cell (belas_clkdrv_20) {
    area : 33;
    cell_leakage_power : 0.80000;
    leakage_power () { when : "!CK"; value : 0.80000; }
    leakage_power () { when : "CK"; value : 0.80000; }
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pin (CK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.006800;
      rise_capacitance : 0.006800;
      fall_capacitance : 0.006800;
    }
    pin (CLK) {
      direction : output;
      function : "CK";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.140000;
      timing () {
        related_pin : "CK";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (driver_delay_3x3) {
          index_1 ("0.0200, 0.0600, 0.2400");
          index_2 ("0.035000, 0.070000, 0.140000");
          values ( \
            "0.08500, 0.11500, 0.14500", \
            "0.09500, 0.12500, 0.15500", \
            "0.10500, 0.13500, 0.16500" );
        }
        rise_transition (driver_delay_3x3) {
          index_1 ("0.0200, 0.0600, 0.2400");
          index_2 ("0.035000, 0.070000, 0.140000");
          values ( \
            "0.05000, 0.07000, 0.09000", \
            "0.05000, 0.07000, 0.09000", \
            "0.05000, 0.07000, 0.09000" );
        }
        cell_fall (driver_delay_3x3) {
          index_1 ("0.0200, 0.0600, 0.2400");
          index_2 ("0.035000, 0.070000, 0.140000");
          values ( \
            "0.08000, 0.11000, 0.14000", \
            "0.09000, 0.12000, 0.15000", \
            "0.10000, 0.13000, 0.16000" );
        }
        fall_transition (driver_delay_3x3) {
          index_1 ("0.0200, 0.0600, 0.2400");
          index_2 ("0.035000, 0.070000, 0.140000");
          values ( \
            "0.05000, 0.07000, 0.09000", \
            "0.05000, 0.07000, 0.09000", \
            "0.05000, 0.07000, 0.09000" );
        }
      }
      internal_power () {
        related_pin : "CK";
        related_pg_pin : VDD;
        rise_power (driver_energy_3x3) {
          index_1 ("0.0200, 0.0600, 0.2400");
          index_2 ("0.035000, 0.070000, 0.140000");
          values ( \
            "0.0500000, 0.0500000, 0.0500000", \
            "0.0500000, 0.0500000, 0.0500000", \
            "0.0500000, 0.0500000, 0.0500000" );
        }
        fall_power (driver_energy_3x3) {
          index_1 ("0.0200, 0.0600, 0.2400");
          index_2 ("0.035000, 0.070000, 0.140000");
          values ( \
            "0.0500000, 0.0500000, 0.0500000", \
            "0.0500000, 0.0500000, 0.0500000", \
            "0.0500000, 0.0500000, 0.0500000" );
        }
      }
    }
    pin (CLKB) {
      direction : output;
      function : "!CK";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.140000;
      timing () {
        related_pin : "CK";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (driver_delay_3x3) {
          index_1 ("0.0200, 0.0600, 0.2400");
          index_2 ("0.035000, 0.070000, 0.140000");
          values ( \
            "0.10500, 0.13500, 0.16500", \
            "0.11500, 0.14500, 0.17500", \
            "0.12500, 0.15500, 0.18500" );
        }
        rise_transition (driver_delay_3x3) {
          index_1 ("0.0200, 0.0600, 0.2400");
          index_2 ("0.035000, 0.070000, 0.140000");
          values ( \
            "0.05000, 0.07000, 0.09000", \
            "0.05000, 0.07000, 0.09000", \
            "0.05000, 0.07000, 0.09000" );
        }
        cell_fall (driver_delay_3x3) {
          index_1 ("0.0200, 0.0600, 0.2400");
          index_2 ("0.035000, 0.070000, 0.140000");
          values ( \
            "0.10000, 0.13000, 0.16000", \
            "0.11000, 0.14000, 0.17000", \
            "0.12000, 0.15000, 0.18000" );
        }
        fall_transition (driver_delay_3x3) {
          index_1 ("0.0200, 0.0600, 0.2400");
          index_2 ("0.035000, 0.070000, 0.140000");
          values ( \
            "0.05000, 0.07000, 0.09000", \
            "0.05000, 0.07000, 0.09000", \
            "0.05000, 0.07000, 0.09000" );
        }
      }
      internal_power () {
        related_pin : "CK";
        related_pg_pin : VDD;
        rise_power (driver_energy_3x3) {
          index_1 ("0.0200, 0.0600, 0.2400");
          index_2 ("0.035000, 0.070000, 0.140000");
          values ( \
            "0.0500000, 0.0500000, 0.0500000", \
            "0.0500000, 0.0500000, 0.0500000", \
            "0.0500000, 0.0500000, 0.0500000" );
        }
        fall_power (driver_energy_3x3) {
          index_1 ("0.0200, 0.0600, 0.2400");
          index_2 ("0.035000, 0.070000, 0.140000");
          values ( \
            "0.0500000, 0.0500000, 0.0500000", \
            "0.0500000, 0.0500000, 0.0500000", \
            "0.0500000, 0.0500000, 0.0500000" );
        }
      }
    }
  }

}
