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
      capacitance : 0.0884164;
      rise_capacitance : 0.0884068;
      fall_capacitance : 0.0884261;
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
            "0.124469, 0.12863, 0.14713, 0.273312, 0.446097", \
            "0.12766, 0.132265, 0.151671, 0.278182, 0.450969", \
            "0.135186, 0.140478, 0.162027, 0.290115, 0.4628", \
            "0.155464, 0.162918, 0.19447, 0.324051, 0.495672", \
            "0.19446, 0.208832, 0.259883, 0.414839, 0.584993" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.01, 0.037, 0.136, 0.504, 1.008");
          values ( \
            "0.376265, 0.379963, 0.403917, 0.571027, 0.879326", \
            "0.372403, 0.376776, 0.400477, 0.570366, 0.879249", \
            "0.37507, 0.380977, 0.40418, 0.568679, 0.878231", \
            "0.411526, 0.415821, 0.433428, 0.585937, 0.882032", \
            "0.573892, 0.5723, 0.575259, 0.693065, 0.958074" \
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
            "3.72941, 3.73591, 3.75046, 3.76446, 3.7692", \
            "3.70041, 3.70763, 3.72738, 3.7516, 3.76226", \
            "3.68, 3.6843, 3.69977, 3.73091, 3.74751", \
            "3.71787, 3.71554, 3.7119, 3.71852, 3.73218", \
            "3.95397, 3.94354, 3.91219, 3.85025, 3.81843" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.01, 0.037, 0.136, 0.504, 1.008");
          values ( \
            "3.24723, 3.06337, 2.47706, 1.46184, 1.45365", \
            "3.2076, 3.03439, 2.45736, 1.44955, 1.44235", \
            "3.11717, 2.95842, 2.41819, 1.43656, 1.42834", \
            "2.97777, 2.82955, 2.33923, 1.44888, 1.43092", \
            "3.43326, 3.25447, 2.67255, 1.61916, 1.55335" \
          );
        }
      }
    }
  }
}
