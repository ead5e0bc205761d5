/* Hand-written library header for the liberty reader tests. The numbers
   are made up and belong to no kit. */
library (small_header) {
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
  normalized_driver_waveform (delay_template_3x3) {
    index_1 ("4, 16, 64");
    index_2 ("0, 0.5, 1");
    values ( \
      "0, 2, 4", \
      "0, 8, 16", \
      "0, 32, 64" \
    );
  }
}
