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
    area : 1195.2;
    cell_leakage_power : 11.8624;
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
      value : 5.45311;
      related_pg_pin : IOVDD;
    }
    leakage_power () {
      when : "A";
      value : 18.2718;
      related_pg_pin : IOVDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : IOVDD;
      related_ground_pin : IOVSS;
      capacitance : 0.0834639;
      rise_capacitance : 0.0834768;
      fall_capacitance : 0.083451;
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
            "0.301966, 0.30283, 0.304345, 0.306371, 0.307988", \
            "0.310533, 0.311433, 0.312817, 0.314029, 0.315329", \
            "0.327983, 0.329112, 0.330927, 0.332093, 0.3331", \
            "0.372581, 0.374014, 0.376636, 0.378951, 0.380105", \
            "0.486209, 0.487852, 0.491228, 0.495485, 0.497386" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.01, 0.037, 0.136, 0.504, 1.008");
          values ( \
            "0.466072, 0.488288, 0.557322, 0.770933, 1.05114", \
            "0.466019, 0.488159, 0.557305, 0.770939, 1.05114", \
            "0.466685, 0.488175, 0.557303, 0.770927, 1.05117", \
            "0.466759, 0.488214, 0.5572, 0.770918, 1.05127", \
            "0.49923, 0.521025, 0.588991, 0.801528, 1.08185" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.01, 0.037, 0.136, 0.504, 1.008");
          values ( \
            "0.093012, 0.0976271, 0.120132, 0.233869, 0.379025", \
            "0.0974189, 0.102316, 0.125227, 0.23907, 0.38424", \
            "0.107155, 0.113035, 0.138031, 0.25163, 0.396733", \
            "0.131226, 0.141083, 0.175288, 0.285678, 0.430003", \
            "0.16575, 0.180672, 0.229527, 0.369704, 0.518153" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.01, 0.037, 0.136, 0.504, 1.008");
          values ( \
            "0.325441, 0.329954, 0.353001, 0.500001, 0.766096", \
            "0.325066, 0.329062, 0.351468, 0.499465, 0.765834", \
            "0.335073, 0.33891, 0.358129, 0.498472, 0.765099", \
            "0.381632, 0.384198, 0.399131, 0.521131, 0.772814", \
            "0.562708, 0.560552, 0.559892, 0.636827, 0.859624" \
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
            "3.19949, 3.20857, 3.23274, 3.24965, 3.25876", \
            "3.16584, 3.17533, 3.19919, 3.23261, 3.24694", \
            "3.14146, 3.14721, 3.1654, 3.20465, 3.22747", \
            "3.15668, 3.15666, 3.1591, 3.1781, 3.20012", \
            "3.32596, 3.31968, 3.30046, 3.26123, 3.24366" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.01, 0.037, 0.136, 0.504, 1.008");
          values ( \
            "4.19095, 4.03213, 3.55372, 2.73276, 2.68565", \
            "4.16825, 4.01492, 3.54376, 2.7248, 2.67897", \
            "4.12639, 3.99248, 3.54292, 2.71833, 2.67171", \
            "4.13138, 4.00713, 3.59157, 2.73822, 2.68189", \
            "4.86176, 4.69401, 4.14006, 2.92388, 2.80314" \
          );
        }
      }
    }
  }
}
