/* nodal_slice_ss_3p0V_125C: written by nodal_slice.characterise
   from the netlists that signoff extract writes
   Delays from input 50 % to output 50 %, slews 10 % to 90 % of the supply.
   Energies in pJ: from the supplies, less leakage and, on the edge that charges
   the load, less the load's C VDD^2. Do not edit. */
library (nodal_slice_ss_3p0V_125C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_voltage : 3;
  nom_temperature : 125;
  operating_conditions (nodal_slice_ss_3p0V_125C) {
    process : 1;
    voltage : 3;
    temperature : 125;
  }
  default_operating_conditions : nodal_slice_ss_3p0V_125C;
  voltage_map (IOVDD, 3);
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
    cell_leakage_power : 3865.98;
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
      value : 3417.84;
      related_pg_pin : IOVDD;
    }
    leakage_power () {
      when : "A";
      value : 4314.12;
      related_pg_pin : IOVDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : IOVDD;
      related_ground_pin : IOVSS;
      capacitance : 0.0849328;
      rise_capacitance : 0.0849184;
      fall_capacitance : 0.0849471;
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
            "0.28443, 0.285379, 0.289347, 0.293496, 0.296984", \
            "0.291731, 0.293845, 0.295861, 0.300817, 0.302637", \
            "0.309985, 0.311725, 0.314589, 0.316977, 0.320659", \
            "0.352314, 0.355041, 0.358636, 0.361984, 0.365261", \
            "0.459061, 0.461337, 0.466052, 0.47166, 0.473747" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.01, 0.037, 0.136, 0.504, 1.008");
          values ( \
            "0.520395, 0.543703, 0.630496, 0.950951, 1.39307", \
            "0.52771, 0.544493, 0.630534, 0.951019, 1.39273", \
            "0.536157, 0.548872, 0.630904, 0.950568, 1.39322", \
            "0.54687, 0.554838, 0.6306, 0.951341, 1.39366", \
            "0.58229, 0.594264, 0.671973, 0.990118, 1.43313" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.01, 0.037, 0.136, 0.504, 1.008");
          values ( \
            "0.198339, 0.204003, 0.227144, 0.381872, 0.626874", \
            "0.202623, 0.208688, 0.232172, 0.387867, 0.632843", \
            "0.211987, 0.218522, 0.243755, 0.402252, 0.647123", \
            "0.232793, 0.241669, 0.273462, 0.441376, 0.685714", \
            "0.287055, 0.302664, 0.361165, 0.547407, 0.788059" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.01, 0.037, 0.136, 0.504, 1.008");
          values ( \
            "0.626101, 0.632544, 0.665207, 0.859825, 1.28865", \
            "0.622799, 0.631588, 0.663369, 0.859565, 1.28778", \
            "0.62366, 0.628838, 0.658235, 0.857771, 1.2871", \
            "0.640798, 0.646256, 0.676284, 0.861398, 1.28509", \
            "0.752997, 0.752081, 0.769445, 0.933982, 1.32765" \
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
            "2.98982, 2.9938, 3.00188, 3.00764, 3.00969", \
            "2.97118, 2.97744, 2.98839, 3.00166, 3.00633", \
            "2.95035, 2.9553, 2.96975, 2.99083, 2.99979", \
            "2.9464, 2.94753, 2.95416, 2.97308, 2.98568", \
            "3.01976, 3.01356, 3.00163, 2.98797, 2.98788" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.01, 0.037, 0.136, 0.504, 1.008");
          values ( \
            "3.32553, 3.17435, 2.66043, 1.42985, 1.21399", \
            "3.30232, 3.15193, 2.64578, 1.42269, 1.20752", \
            "3.23847, 3.09972, 2.61079, 1.4101, 1.1966", \
            "3.065, 2.94601, 2.52058, 1.39576, 1.18761", \
            "2.9482, 2.82458, 2.40609, 1.40593, 1.21355" \
          );
        }
      }
    }
  }
}
