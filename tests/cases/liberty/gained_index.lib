/* Hand-written library for the reading test of tables with a gained index.
   The header is that of small_header.lib, and the numbers are made up. Each
   table names the 3 x 3 template and overrides one of its index lines with
   one more entry, as the aged library writes a gained slew or load. */
library (gained_index) {
  delay_model : table_lookup;
  capacitive_load_unit (1,ff);
  current_unit : "1mA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ps";
  voltage_unit : "1V";
  voltage_map (VDD, 0.8);
  voltage_map (VSS, 0);
  default_fanout_load : 1;
  default_max_transition : 200;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_process : 1;
  nom_temperature : 40;
  nom_voltage : 0.8;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (typical_0p8v_40c) {
    process : 1;
    temperature : 40;
    voltage : 0.8;
  }
  operating_conditions (slow_0p72v_125c) {
    process : 1;
    temperature : 125;
    voltage : 0.72;
  }
  default_operating_conditions : typical_0p8v_40c;
  lu_table_template (delay_template_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("4, 16, 64");
    index_2 ("1.5, 6, 24");
  }
  lu_table_template (constraint_template_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("4, 16, 64");
    index_2 ("4, 16, 64");
  }
  power_lut_template (power_template_3x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("4, 16, 64");
    index_2 ("1.5, 6, 24");
  }
  input_voltage (default_input) {
    vil : 0;
    vih : 0.8;
    vimin : 0;
    vimax : 0.8;
  }
  output_voltage (default_output) {
    vol : 0;
    voh : 0.8;
    vomin : 0;
    vomax : 0.8;
  }
  cell (GAINED_SLEW_BUF) {
    area : 0.1458;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    pin (A) {
      direction : input;
      capacitance : 0.62;
      rise_capacitance : 0.61;
      fall_capacitance : 0.62;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (Y) {
      direction : output;
      function : "A";
      max_capacitance : 24;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_3x3) {
          index_1 ("4, 8, 16, 64");
          index_2 ("1.5, 6, 24");
          values ( \
            "10.1, 14.3, 27.9", \
            "11.7, 15.8, 29.6", \
            "13.9, 18.2, 32.4", \
            "21.5, 26.1, 41" \
          );
        }
        rise_transition (delay_template_3x3) {
          index_1 ("4, 8, 16, 64");
          index_2 ("1.5, 6, 24");
          values ( \
            "5.2, 9.8, 26.1", \
            "5.9, 10.4, 26.9", \
            "7.1, 11.5, 27.8", \
            "12.6, 16.3, 31.2" \
          );
        }
        cell_fall (delay_template_3x3) {
          index_1 ("4, 8, 16, 64");
          index_2 ("1.5, 6, 24");
          values ( \
            "9.4, 13.1, 25.7", \
            "10.9, 14.7, 27.5", \
            "12.8, 16.9, 29.8", \
            "20.3, 24.6, 38.1" \
          );
        }
        fall_transition (delay_template_3x3) {
          index_1 ("4, 8, 16, 64");
          index_2 ("1.5, 6, 24");
          values ( \
            "4.8, 8.9, 23.7", \
            "5.4, 9.6, 24.5", \
            "6.6, 10.7, 25.3", \
            "11.9, 15.2, 28.8" \
          );
        }
      }
    }
  }
  cell (GAINED_LOAD_BUF) {
    area : 0.1458;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    pin (A) {
      direction : input;
      capacitance : 0.62;
      rise_capacitance : 0.61;
      fall_capacitance : 0.62;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (Y) {
      direction : output;
      function : "A";
      max_capacitance : 24;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_3x3) {
          index_1 ("4, 16, 64");
          index_2 ("1.5, 3, 6, 24");
          values ( \
            "10.1, 12.6, 14.3, 27.9", \
            "13.9, 16.4, 18.2, 32.4", \
            "21.5, 24.2, 26.1, 41" \
          );
        }
        rise_transition (delay_template_3x3) {
          index_1 ("4, 16, 64");
          index_2 ("1.5, 3, 6, 24");
          values ( \
            "5.2, 7.2, 9.8, 26.1", \
            "7.1, 9, 11.5, 27.8", \
            "12.6, 14.1, 16.3, 31.2" \
          );
        }
        cell_fall (delay_template_3x3) {
          index_1 ("4, 16, 64");
          index_2 ("1.5, 3, 6, 24");
          values ( \
            "9.4, 11.5, 13.1, 25.7", \
            "12.8, 15, 16.9, 29.8", \
            "20.3, 22.7, 24.6, 38.1" \
          );
        }
        fall_transition (delay_template_3x3) {
          index_1 ("4, 16, 64");
          index_2 ("1.5, 3, 6, 24");
          values ( \
            "4.8, 6.6, 8.9, 23.7", \
            "6.6, 8.4, 10.7, 25.3", \
            "11.9, 13.4, 15.2, 28.8" \
          );
        }
      }
    }
  }
}
