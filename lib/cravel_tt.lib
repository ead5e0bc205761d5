library (cravel_tt) {
  delay_model : table_lookup;
  time_unit : "1ps";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1,ff);
  voltage_map (VDD, 0.7);
  voltage_map (VSS, 0);
  voltage_map (GND, 0);
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_output_pin_cap : 0;
  in_place_swap_mode : match_footprint;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 0.7;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 10;
  slew_lower_threshold_pct_fall : 10;
  slew_upper_threshold_pct_rise : 90;
  slew_upper_threshold_pct_fall : 90;
  slew_derate_from_library : 1;
  default_max_transition : 320;
  operating_conditions (PVT_0P7V_25C) {
    process : 1;
    temperature : 25;
    voltage : 0.7;
  }
  default_operating_conditions : PVT_0P7V_25C;
  lu_table_template (constraint_template_7x7) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("5, 10, 20, 40, 80, 160, 320");
  }
  lu_table_template (delay_template_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
  }
  lu_table_template (mpw_constraint_template_7x7) {
    variable_1 : constrained_pin_transition;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
  }
  power_lut_template (passive_power_template_7x1) {
    variable_1 : input_transition_time;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
  }
  power_lut_template (power_template_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
  }
  lu_table_template (waveform_template_name) {
    variable_1 : input_net_transition;
    variable_2 : normalized_voltage;
    index_1 ("0, 1000, 2000, 3000, 4000, 5000, 6000");
    index_2 ("0, 1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16");
  }
  input_voltage (default_VDD_VSS_input) {
    vil : 0;
    vih : 0.7;
    vimin : 0;
    vimax : 0.7;
  }
  output_voltage (default_VDD_VSS_output) {
    vol : 0;
    voh : 0.7;
    vomin : 0;
    vomax : 0.7;
  }
  cell (DFFHQNx1_ASAP7_75t_R) {
    area : 0.2916;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.469999571;
      rise_capacitance : 0.469999571;
      fall_capacitance : 0.469767429;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (D) {
      direction : input;
      capacitance : 0.545225286;
      rise_capacitance : 0.545225286;
      fall_capacitance : 0.545090143;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (QN) {
      direction : output;
      function : "IQN";
      max_capacitance : 46.08;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "48.9045, 53.9575, 62.144, 75.737, 100.261, 147.188, 240.522", \
            "50.3829, 55.4489, 63.664, 77.297, 101.641, 148.554, 241.898", \
            "53.3818, 58.458, 66.706, 80.401, 104.65, 151.585, 244.915", \
            "59.029, 64.107, 72.359, 86.09, 110.398, 157.311, 250.656", \
            "67.778, 72.861, 81.123, 94.886, 119.289, 166.211, 259.551", \
            "80.145, 85.231, 93.49, 107.239, 131.599, 178.527, 271.866", \
            "97.283, 102.373, 110.629, 124.372, 148.735, 195.662, 288.998" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "18.4707, 25.5834, 38.192, 62.246, 111.133, 210.683, 413.033", \
            "18.4731, 25.5584, 38.166, 62.364, 111.048, 210.639, 413.047", \
            "18.4661, 25.581, 38.198, 62.333, 111.096, 210.691, 413.044", \
            "18.465, 25.579, 38.175, 62.279, 111.051, 210.64, 413.048", \
            "18.471, 25.58, 38.198, 62.369, 111.113, 210.663, 413.033", \
            "18.495, 25.603, 38.195, 62.321, 111.063, 210.667, 413.051", \
            "18.507, 25.606, 38.222, 62.397, 111.169, 210.696, 413.032" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "48.1818, 53.6888, 62.3567, 75.2923, 97.1915, 137.261, 216.047", \
            "49.6806, 55.2, 63.8965, 76.7936, 98.45, 138.52, 217.312", \
            "52.6967, 58.227, 66.9445, 79.9155, 101.4669, 141.535, 220.318", \
            "58.4338, 63.9629, 72.6828, 85.6828, 107.2631, 147.334, 226.128", \
            "67.3887, 72.9118, 81.6346, 94.6603, 116.335, 156.409, 235.2", \
            "80.106, 85.624, 94.347, 107.379, 129.05, 169.13, 247.918", \
            "97.94, 103.435, 112.141, 125.175, 146.84, 186.927, 265.732" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "19.6651, 26.1089, 36.4878, 55.3075, 92.5135, 168.984, 326.381", \
            "19.6739, 26.0863, 36.49, 55.4146, 92.5398, 168.916, 326.372", \
            "19.669, 26.121, 36.4789, 55.4082, 92.5375, 168.96, 326.364", \
            "19.702, 26.1427, 36.5024, 55.3773, 92.5474, 168.919, 326.371", \
            "19.719, 26.1272, 36.5194, 55.4262, 92.509, 168.957, 326.381", \
            "19.748, 26.195, 36.589, 55.437, 92.576, 168.945, 326.376", \
            "19.822, 26.243, 36.582, 55.397, 92.535, 168.949, 326.391" \
          );
        }
      }
    }
    ff (IQN,IQNN) {
      clocked_on : "CLK";
      next_state : "!D";
    }
  }
}
