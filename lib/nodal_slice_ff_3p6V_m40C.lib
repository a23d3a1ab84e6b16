/* nodal_slice_ff_3p6V_m40C: written by nodal_slice.characterise
   from the netlists that signoff extract writes
   Delays from input 50 % to output 50 %, slews 10 % to 90 % of the supply.
   Energies in pJ: from the supplies, less leakage and, on the edge that charges
   the load, less the load's C VDD^2. Do not edit. */
library (nodal_slice_ff_3p6V_m40C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_voltage : 3.6;
  nom_temperature : -40;
  operating_conditions (nodal_slice_ff_3p6V_m40C) {
    process : 1;
    voltage : 3.6;
    temperature : -40;
  }
  default_operating_conditions : nodal_slice_ff_3p6V_m40C;
  voltage_map (IOVDD, 3.6);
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
    area : 1406.4;
    cell_leakage_power : 71.7187;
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
      value : 2.36771;
      related_pg_pin : IOVDD;
    }
    leakage_power () {
      when : "A";
      value : 141.07;
      related_pg_pin : IOVDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : IOVDD;
      related_ground_pin : IOVSS;
      capacitance : 0.0902961;
      rise_capacitance : 0.0902121;
      fall_capacitance : 0.0903801;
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
            "0.136632, 0.137016, 0.137267, 0.13696, 0.13778", \
            "0.143896, 0.144361, 0.144484, 0.144351, 0.145349", \
            "0.160876, 0.160996, 0.162093, 0.162133, 0.162933", \
            "0.204489, 0.20513, 0.206372, 0.207596, 0.208477", \
            "0.281923, 0.282491, 0.284109, 0.286786, 0.288022" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.01, 0.037, 0.136, 0.504, 1.008");
          values ( \
            "0.220731, 0.231341, 0.272902, 0.419767, 0.619854", \
            "0.223503, 0.231525, 0.272304, 0.420717, 0.620301", \
            "0.223955, 0.232399, 0.272991, 0.420813, 0.620353", \
            "0.233172, 0.243937, 0.284845, 0.432103, 0.633071", \
            "0.286465, 0.299248, 0.343353, 0.501143, 0.71546" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.01, 0.037, 0.136, 0.504, 1.008");
          values ( \
            "0.0918641, 0.0955964, 0.113604, 0.217097, 0.350818", \
            "0.094441, 0.0984411, 0.117245, 0.220801, 0.354369", \
            "0.101158, 0.105895, 0.127319, 0.230416, 0.363916", \
            "0.117669, 0.125652, 0.157429, 0.259571, 0.391179", \
            "0.140127, 0.153235, 0.197164, 0.327858, 0.469438" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.01, 0.037, 0.136, 0.504, 1.008");
          values ( \
            "0.264497, 0.265837, 0.286573, 0.432226, 0.664538", \
            "0.262699, 0.266732, 0.284819, 0.431077, 0.664363", \
            "0.273896, 0.275017, 0.292807, 0.430997, 0.663549", \
            "0.325889, 0.325379, 0.335515, 0.461114, 0.677086", \
            "0.515273, 0.512885, 0.51149, 0.591196, 0.780972" \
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
            "4.43529, 4.44503, 4.46994, 4.49856, 4.50968", \
            "4.39759, 4.40639, 4.4318, 4.47382, 4.49394", \
            "4.4055, 4.40676, 4.41392, 4.44635, 4.47067", \
            "4.56579, 4.55687, 4.53346, 4.49898, 4.49401", \
            "5.22355, 5.20982, 5.16093, 5.03161, 4.9364" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.01, 0.037, 0.136, 0.504, 1.008");
          values ( \
            "3.34861, 3.13761, 2.48569, 1.71005, 1.7283", \
            "3.30624, 3.10901, 2.46282, 1.69507, 1.71285", \
            "3.22989, 3.043, 2.44276, 1.68614, 1.70321", \
            "3.32816, 3.12664, 2.51702, 1.7724, 1.75474", \
            "4.66989, 4.4332, 3.65241, 2.29544, 2.14861" \
          );
        }
      }
    }
  }
}
