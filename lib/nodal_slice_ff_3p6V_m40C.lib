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
    area : 1278;
    cell_leakage_power : 82.4436;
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
      value : 4.28617;
      related_pg_pin : IOVDD;
    }
    leakage_power () {
      when : "A";
      value : 160.601;
      related_pg_pin : IOVDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : IOVDD;
      related_ground_pin : IOVSS;
      capacitance : 0.102364;
      rise_capacitance : 0.102173;
      fall_capacitance : 0.102555;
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
            "0.225595, 0.225715, 0.225755, 0.225586, 0.226044", \
            "0.233123, 0.233397, 0.233541, 0.23289, 0.233012", \
            "0.249756, 0.250248, 0.250942, 0.250667, 0.250613", \
            "0.294558, 0.295244, 0.29652, 0.297516, 0.297837", \
            "0.404256, 0.405017, 0.406604, 0.408672, 0.409566" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.01, 0.037, 0.136, 0.504, 1.008");
          values ( \
            "0.32301, 0.339048, 0.387828, 0.537158, 0.731854", \
            "0.323011, 0.33897, 0.387792, 0.537172, 0.731848", \
            "0.323115, 0.338949, 0.387764, 0.53716, 0.731878", \
            "0.324915, 0.340801, 0.389526, 0.538979, 0.733861", \
            "0.36961, 0.38543, 0.434094, 0.584531, 0.78163" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.01, 0.037, 0.136, 0.504, 1.008");
          values ( \
            "0.0772615, 0.0813691, 0.102147, 0.191019, 0.302944", \
            "0.0808498, 0.0850574, 0.105925, 0.19481, 0.306739", \
            "0.089551, 0.0944006, 0.116373, 0.204643, 0.31644", \
            "0.106124, 0.114877, 0.144491, 0.232968, 0.343588", \
            "0.11718, 0.129483, 0.170098, 0.288389, 0.415477" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.01, 0.037, 0.136, 0.504, 1.008");
          values ( \
            "0.248097, 0.251699, 0.269203, 0.37956, 0.581365", \
            "0.24968, 0.252413, 0.268137, 0.378949, 0.581155", \
            "0.264378, 0.266707, 0.279296, 0.380531, 0.580381", \
            "0.324325, 0.324976, 0.331737, 0.41354, 0.598985", \
            "0.533114, 0.529609, 0.522093, 0.554194, 0.710773" \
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
            "4.20638, 4.22236, 4.25816, 4.30013, 4.3167", \
            "4.15831, 4.17019, 4.20389, 4.26063, 4.29055", \
            "4.1335, 4.13893, 4.15788, 4.21131, 4.25138", \
            "4.21286, 4.21047, 4.2043, 4.20479, 4.22338", \
            "4.68287, 4.67484, 4.64658, 4.56374, 4.49743" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.01, 0.037, 0.136, 0.504, 1.008");
          values ( \
            "4.90603, 4.72897, 4.211, 3.31256, 3.30478", \
            "4.89299, 4.71939, 4.19935, 3.29719, 3.28974", \
            "4.91309, 4.75338, 4.22838, 3.29195, 3.28102", \
            "5.19774, 5.02741, 4.46643, 3.37162, 3.33315", \
            "7.04165, 6.79062, 5.95724, 3.96283, 3.7006" \
          );
        }
      }
    }
  }
}
