library (cravel_tt_eol_bti) {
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
            "57.6462, 63.5797901, 73.2001261, 89.1797033, 118.014454, 173.189183, 282.91", \
            "59.512006, 65.4587597, 75.1141969, 91.1473138, 119.785197, 174.973155, 284.755458", \
            "63.1847614, 69.1392809, 78.8328649, 94.9434706, 123.482059, 178.723463, 288.536775", \
            "70.0132789, 75.9610454, 85.6540886, 101.807058, 130.423423, 185.661674, 295.535482", \
            "80.5559739, 86.4935443, 96.1859209, 112.369373, 141.098988, 196.3633, 306.266638", \
            "95.4503689, 101.364937, 111.030798, 127.179855, 155.849194, 211.125851, 321.053248", \
            "116.099, 121.976377, 131.600314, 147.709034, 176.357112, 231.622371, 341.556" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "20.7181, 28.8255266, 43.2250068, 70.7634727, 126.901619, 241.641515, 475.813", \
            "20.7211552, 28.7977757, 43.1960764, 70.8982217, 126.805261, 241.591679, 475.828987", \
            "20.7136664, 28.8236578, 43.2327902, 70.8635816, 126.860775, 241.651951, 475.825389", \
            "20.7127956, 28.8218219, 43.2072546, 70.802793, 126.810092, 241.594086, 475.829856", \
            "20.7198892, 28.8233663, 43.2337828, 70.9057133, 126.881593, 241.621097, 475.812435", \
            "20.7471749, 28.8497006, 43.2308836, 70.8517453, 126.8252, 241.626315, 475.833029", \
            "20.761, 28.8534991, 43.2619401, 70.9387513, 126.946947, 241.660207, 475.811" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "56.4512, 62.2833843, 71.6187841, 85.6063133, 109.383074, 152.893804, 238.158", \
            "58.3484783, 64.1970452, 73.5773184, 87.5466746, 111.105109, 154.735341, 240.255633", \
            "62.0406188, 67.8867652, 77.2862005, 91.348613, 114.824849, 158.551989, 244.2919", \
            "68.9611187, 74.7602738, 84.1271142, 98.2014331, 121.717143, 165.515304, 251.46581", \
            "79.7209, 85.4318684, 94.7311984, 108.778292, 132.372711, 176.206039, 262.315384", \
            "94.9932178, 100.575979, 109.763621, 123.720271, 147.241253, 191.073356, 277.3018", \
            "116.42, 121.798036, 130.798717, 144.604974, 167.994895, 211.771998, 298.087" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "22.2341, 29.2262851, 40.4343616, 60.668065, 100.440495, 181.564273, 347.011", \
            "22.2452908, 29.2024011, 40.4384546, 60.7875674, 100.471604, 181.494379, 347.004659", \
            "22.2409912, 29.2426624, 40.4278079, 60.7825686, 100.471663, 181.544824, 346.999381", \
            "22.2795493, 29.2683732, 40.4555074, 60.7506921, 100.484968, 181.503939, 347.010051", \
            "22.3000174, 29.2524366, 40.4760048, 60.8063593, 100.44583, 181.547939, 347.023912", \
            "22.334059, 29.3297669, 40.5548049, 60.8202305, 100.521135, 181.538213, 347.021823", \
            "22.419, 29.3849339, 40.5487053, 60.7783676, 100.479173, 181.54568, 347.041" \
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
