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
    area : 1412.8;
    cell_leakage_power : 3473.31;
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
      value : 3121.87;
      related_pg_pin : IOVDD;
    }
    leakage_power () {
      when : "A";
      value : 3824.76;
      related_pg_pin : IOVDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : IOVDD;
      related_ground_pin : IOVSS;
      capacitance : 0.0875466;
      rise_capacitance : 0.0874092;
      fall_capacitance : 0.087684;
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
            "0.44742, 0.449776, 0.454602, 0.460744, 0.464426", \
            "0.456539, 0.458715, 0.462927, 0.468089, 0.471504", \
            "0.474543, 0.476882, 0.481108, 0.485518, 0.488408", \
            "0.518077, 0.520803, 0.525965, 0.530872, 0.533432", \
            "0.628036, 0.631208, 0.6377, 0.64493, 0.647679" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.01, 0.037, 0.136, 0.504, 1.008");
          values ( \
            "0.770687, 0.801608, 0.904167, 1.24285, 1.69271", \
            "0.770674, 0.801604, 0.904123, 1.24286, 1.69269", \
            "0.771251, 0.801641, 0.904132, 1.24285, 1.69273", \
            "0.772656, 0.801959, 0.904052, 1.24286, 1.69277", \
            "0.790136, 0.819445, 0.9201, 1.25757, 1.70737" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.01, 0.037, 0.136, 0.504, 1.008");
          values ( \
            "0.173783, 0.178657, 0.199658, 0.332745, 0.535744", \
            "0.179035, 0.184164, 0.205598, 0.339173, 0.542146", \
            "0.189651, 0.195797, 0.219145, 0.354238, 0.557173", \
            "0.213313, 0.221854, 0.252188, 0.393894, 0.596482", \
            "0.265774, 0.280974, 0.335012, 0.499231, 0.698064" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.01, 0.037, 0.136, 0.504, 1.008");
          values ( \
            "0.599553, 0.604701, 0.628322, 0.787104, 1.1212", \
            "0.596679, 0.602204, 0.626778, 0.786501, 1.12084", \
            "0.598812, 0.603515, 0.625598, 0.784843, 1.12001", \
            "0.622045, 0.626505, 0.647694, 0.792152, 1.11832", \
            "0.745967, 0.746939, 0.757876, 0.876397, 1.17182" \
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
            "3.47112, 3.47676, 3.4895, 3.50277, 3.50381", \
            "3.44802, 3.45552, 3.47237, 3.49264, 3.49963", \
            "3.42088, 3.42733, 3.44542, 3.47561, 3.48868", \
            "3.40613, 3.40888, 3.41919, 3.44818, 3.46729", \
            "3.4527, 3.45011, 3.4443, 3.44341, 3.45098" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.01, 0.037, 0.136, 0.504, 1.008");
          values ( \
            "3.81988, 3.67104, 3.17225, 2.00834, 1.59061", \
            "3.79948, 3.65345, 3.16076, 2.00298, 1.58627", \
            "3.74091, 3.60689, 3.13738, 1.99488, 1.57891", \
            "3.57789, 3.47004, 3.07782, 1.98979, 1.57276", \
            "3.5404, 3.42853, 3.04407, 2.02181, 1.59805" \
          );
        }
      }
    }
  }
}
