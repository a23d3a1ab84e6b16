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
      capacitance : 0.0849245;
      rise_capacitance : 0.0849021;
      fall_capacitance : 0.0849469;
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
            "0.197987, 0.204189, 0.227135, 0.381813, 0.626812", \
            "0.202749, 0.208501, 0.232222, 0.387914, 0.632826", \
            "0.211416, 0.218526, 0.243821, 0.402316, 0.647234", \
            "0.232819, 0.241585, 0.273793, 0.441399, 0.685769", \
            "0.287047, 0.30291, 0.361161, 0.547412, 0.78804" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.01, 0.037, 0.136, 0.504, 1.008");
          values ( \
            "0.626966, 0.633318, 0.665311, 0.860287, 1.28851", \
            "0.623695, 0.629979, 0.661356, 0.85955, 1.28793", \
            "0.622613, 0.628912, 0.659013, 0.857849, 1.2869", \
            "0.642421, 0.649196, 0.676424, 0.860856, 1.28504", \
            "0.752989, 0.752013, 0.769411, 0.933952, 1.32735" \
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
            "2.98982, 2.9938, 3.00189, 3.00768, 3.00967", \
            "2.97118, 2.97744, 2.98839, 3.0017, 3.00631", \
            "2.95035, 2.95531, 2.96976, 2.99088, 2.99977", \
            "2.94641, 2.94753, 2.95416, 2.97315, 2.98566", \
            "3.01976, 3.01356, 3.00164, 2.98811, 2.98784" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.01, 0.037, 0.136, 0.504, 1.008");
          values ( \
            "3.32573, 3.17338, 2.65885, 1.43099, 1.21479", \
            "3.29926, 3.15238, 2.64542, 1.42183, 1.20656", \
            "3.23841, 3.09908, 2.61055, 1.40996, 1.19708", \
            "3.06628, 2.9453, 2.52161, 1.39632, 1.18764", \
            "2.94854, 2.8255, 2.40598, 1.40569, 1.21365" \
          );
        }
      }
    }
  }
}
