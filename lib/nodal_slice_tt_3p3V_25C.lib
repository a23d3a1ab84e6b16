/* nodal_slice_tt_3p3V_25C: written by nodal_slice.characterise
   from the netlists that signoff extract writes
   Delays from input 50 % to output 50 %, slews 10 % to 90 % of the supply.
   Energies in pJ: from the supplies, less leakage and, on the edge that charges
   the load, less the load's C VDD^2. Do not edit. */
library (nodal_slice_tt_3p3V_25C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_voltage : 3.3;
  nom_temperature : 25;
  operating_conditions (nodal_slice_tt_3p3V_25C) {
    process : 1;
    voltage : 3.3;
    temperature : 25;
  }
  default_operating_conditions : nodal_slice_tt_3p3V_25C;
  voltage_map (IOVDD, 3.3);
  voltage_map (IOVSS, 0);
  input_threshold_pct_rise : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_rise : 90;
  input_threshold_pct_fall : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_fall : 10;
  slew_upper_threshold_pct_fall : 90;
  slew_derate_from_library : 1;
  default_max_transition : 0.75;
  default_max_capacitance : 1.008;
  lu_table_template (delay_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
    index_2 ("0.01, 0.037, 0.136, 0.504, 1.008");
  }
  power_lut_template (energy_5x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
    index_2 ("0.01, 0.037, 0.136, 0.504, 1.008");
  }
  cell (fsinv_x4) {
    area : 1278;
    cell_leakage_power : 11.8683;
    pg_pin (IOVDD) {
      voltage_name : IOVDD;
      pg_type : primary_power;
    }
    pg_pin (IOVSS) {
      voltage_name : IOVSS;
      pg_type : primary_ground;
    }
    leakage_power () {
      when : "!A";
      value : 5.42966;
      related_pg_pin : IOVDD;
    }
    leakage_power () {
      when : "A";
      value : 18.307;
      related_pg_pin : IOVDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : IOVDD;
      related_ground_pin : IOVSS;
      capacitance : 0.0983517;
      rise_capacitance : 0.098305;
      fall_capacitance : 0.0983985;
      max_transition : 0.75;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      related_power_pin : IOVDD;
      related_ground_pin : IOVSS;
      max_capacitance : 1.008;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.01, 0.037, 0.136, 0.504, 1.008");
          values ( \
            "0.315137, 0.315852, 0.31738, 0.319174, 0.320766", \
            "0.323584, 0.324364, 0.325532, 0.326543, 0.327771", \
            "0.34068, 0.341738, 0.343391, 0.344285, 0.345111", \
            "0.384947, 0.38628, 0.388714, 0.390734, 0.39165", \
            "0.499048, 0.500568, 0.503676, 0.507579, 0.509197" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.01, 0.037, 0.136, 0.504, 1.008");
          values ( \
            "0.462061, 0.484049, 0.553351, 0.773368, 1.06297", \
            "0.461932, 0.483978, 0.553324, 0.77337, 1.06295", \
            "0.461949, 0.483966, 0.553289, 0.773334, 1.06296", \
            "0.461884, 0.48384, 0.553165, 0.773349, 1.06307", \
            "0.494631, 0.516089, 0.584485, 0.803587, 1.09335" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.01, 0.037, 0.136, 0.504, 1.008");
          values ( \
            "0.101779, 0.105799, 0.12458, 0.233716, 0.375681", \
            "0.105832, 0.110148, 0.129555, 0.238756, 0.38072", \
            "0.114908, 0.120228, 0.141502, 0.251022, 0.392951", \
            "0.135571, 0.144221, 0.176176, 0.284488, 0.42577", \
            "0.164886, 0.179683, 0.228048, 0.36661, 0.512911" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.01, 0.037, 0.136, 0.504, 1.008");
          values ( \
            "0.345691, 0.34907, 0.367595, 0.496464, 0.749272", \
            "0.344319, 0.347524, 0.366183, 0.49592, 0.74898", \
            "0.353417, 0.35629, 0.371991, 0.494642, 0.748276", \
            "0.398358, 0.40026, 0.412576, 0.517419, 0.756096", \
            "0.580215, 0.577603, 0.574776, 0.635612, 0.843561" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : IOVDD;
        rise_power (energy_5x5) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.01, 0.037, 0.136, 0.504, 1.008");
          values ( \
            "3.3964, 3.40916, 3.43606, 3.45772, 3.46791", \
            "3.36033, 3.37125, 3.39913, 3.43836, 3.45519", \
            "3.32883, 3.33572, 3.35727, 3.4038, 3.4311", \
            "3.33097, 3.33205, 3.33777, 3.36457, 3.39304", \
            "3.4842, 3.47939, 3.46416, 3.43301, 3.42194" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.01, 0.037, 0.136, 0.504, 1.008");
          values ( \
            "4.54433, 4.36864, 3.84193, 2.82258, 2.69622", \
            "4.5126, 4.34656, 3.82711, 2.8105, 2.6845", \
            "4.45547, 4.31163, 3.82125, 2.79982, 2.67314", \
            "4.43876, 4.3084, 3.86302, 2.81619, 2.6781", \
            "5.20444, 5.03112, 4.44985, 3.03282, 2.79439" \
          );
        }
      }
    }
  }
}
