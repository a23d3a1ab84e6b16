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
    area : 1383.6;
    cell_leakage_power : 11.3246;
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
      value : 4.40674;
      related_pg_pin : IOVDD;
    }
    leakage_power () {
      when : "A";
      value : 18.2425;
      related_pg_pin : IOVDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : IOVDD;
      related_ground_pin : IOVSS;
      capacitance : 0.0884004;
      rise_capacitance : 0.0883744;
      fall_capacitance : 0.0884263;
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
            "0.195624, 0.195874, 0.196571, 0.197839, 0.199734", \
            "0.20328, 0.203561, 0.204863, 0.206011, 0.207921", \
            "0.220546, 0.221908, 0.22294, 0.223674, 0.224917", \
            "0.26438, 0.265853, 0.267299, 0.268853, 0.270219", \
            "0.361153, 0.362348, 0.365563, 0.369992, 0.371478" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.01, 0.037, 0.136, 0.504, 1.008");
          values ( \
            "0.338331, 0.353404, 0.411415, 0.622718, 0.910954", \
            "0.34488, 0.354418, 0.411617, 0.622379, 0.910599", \
            "0.352566, 0.358539, 0.411558, 0.62239, 0.911114", \
            "0.357805, 0.36556, 0.415836, 0.626621, 0.915728", \
            "0.394446, 0.410002, 0.467698, 0.685102, 0.981715" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.01, 0.037, 0.136, 0.504, 1.008");
          values ( \
            "0.124531, 0.128602, 0.147241, 0.273107, 0.446124", \
            "0.12769, 0.132252, 0.151861, 0.278072, 0.451028", \
            "0.135189, 0.140527, 0.162124, 0.290126, 0.462872", \
            "0.1554, 0.162944, 0.194562, 0.324042, 0.495668", \
            "0.194456, 0.208952, 0.259881, 0.414887, 0.585025" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.01, 0.037, 0.136, 0.504, 1.008");
          values ( \
            "0.376124, 0.380214, 0.402183, 0.57047, 0.879369", \
            "0.371123, 0.377125, 0.403787, 0.570378, 0.879141", \
            "0.376954, 0.38094, 0.404361, 0.56866, 0.878329", \
            "0.411625, 0.414499, 0.433101, 0.586032, 0.882075", \
            "0.573883, 0.572411, 0.575241, 0.692644, 0.958715" \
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
            "3.72941, 3.73591, 3.75046, 3.76447, 3.7692", \
            "3.70039, 3.70764, 3.72738, 3.7516, 3.76226", \
            "3.68, 3.6843, 3.69977, 3.73091, 3.7475", \
            "3.71788, 3.71554, 3.7119, 3.71852, 3.73217", \
            "3.95397, 3.94354, 3.91219, 3.85025, 3.81843" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.01, 0.037, 0.136, 0.504, 1.008");
          values ( \
            "3.24755, 3.06611, 2.47703, 1.46058, 1.45153", \
            "3.20729, 3.03425, 2.45713, 1.45021, 1.44122", \
            "3.11824, 2.95999, 2.41814, 1.43734, 1.42889", \
            "2.97684, 2.82984, 2.33878, 1.44897, 1.43123", \
            "3.43317, 3.25923, 2.67233, 1.61886, 1.55378" \
          );
        }
      }
    }
  }
}
