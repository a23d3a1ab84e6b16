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
    area : 1406.4;
    cell_leakage_power : 11.458;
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
      value : 4.56208;
      related_pg_pin : IOVDD;
    }
    leakage_power () {
      when : "A";
      value : 18.3538;
      related_pg_pin : IOVDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : IOVDD;
      related_ground_pin : IOVSS;
      capacitance : 0.0862069;
      rise_capacitance : 0.0861436;
      fall_capacitance : 0.0862703;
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
            "0.191217, 0.191737, 0.193033, 0.19409, 0.19619", \
            "0.1996, 0.199575, 0.200234, 0.201243, 0.202828", \
            "0.216296, 0.216899, 0.217885, 0.21892, 0.220292", \
            "0.26007, 0.261209, 0.263004, 0.265038, 0.266221", \
            "0.356045, 0.357129, 0.360093, 0.364189, 0.365989" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.01, 0.037, 0.136, 0.504, 1.008");
          values ( \
            "0.317028, 0.332764, 0.391163, 0.609566, 0.905178", \
            "0.320161, 0.333003, 0.392118, 0.609178, 0.905182", \
            "0.327402, 0.334153, 0.392704, 0.609609, 0.904549", \
            "0.332415, 0.340724, 0.397053, 0.614317, 0.909718", \
            "0.374472, 0.389663, 0.451059, 0.674532, 0.979844" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.01, 0.037, 0.136, 0.504, 1.008");
          values ( \
            "0.122955, 0.127141, 0.145246, 0.268068, 0.438131", \
            "0.126178, 0.130797, 0.14944, 0.273037, 0.442987", \
            "0.133456, 0.1388, 0.159848, 0.284935, 0.45476", \
            "0.153824, 0.161254, 0.191972, 0.318629, 0.487422", \
            "0.188067, 0.202807, 0.254518, 0.408796, 0.576731" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.01, 0.037, 0.136, 0.504, 1.008");
          values ( \
            "0.371796, 0.374506, 0.397208, 0.558228, 0.860099", \
            "0.368577, 0.374191, 0.397781, 0.55713, 0.859739", \
            "0.37354, 0.377022, 0.398757, 0.555456, 0.859042", \
            "0.411935, 0.413423, 0.4313, 0.573507, 0.86333", \
            "0.571521, 0.570904, 0.572657, 0.681531, 0.94135" \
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
            "3.58239, 3.58969, 3.60473, 3.61971, 3.62568", \
            "3.55227, 3.5606, 3.57988, 3.6077, 3.61854", \
            "3.53259, 3.53728, 3.55332, 3.58535, 3.60369", \
            "3.57486, 3.57298, 3.5675, 3.57372, 3.58843", \
            "3.82047, 3.81036, 3.77975, 3.71738, 3.68489" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.01, 0.037, 0.136, 0.504, 1.008");
          values ( \
            "3.3025, 3.11861, 2.52456, 1.44412, 1.43618", \
            "3.26468, 3.09119, 2.50603, 1.43316, 1.42591", \
            "3.16928, 3.01215, 2.46257, 1.4215, 1.41167", \
            "3.02878, 2.87942, 2.3844, 1.43211, 1.41577", \
            "3.50376, 3.32867, 2.73336, 1.60831, 1.54269" \
          );
        }
      }
    }
  }
}
