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
    area : 1412.8;
    cell_leakage_power : 12.1702;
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
      value : 6.01146;
      related_pg_pin : IOVDD;
    }
    leakage_power () {
      when : "A";
      value : 18.3289;
      related_pg_pin : IOVDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : IOVDD;
      related_ground_pin : IOVSS;
      capacitance : 0.0908541;
      rise_capacitance : 0.0909362;
      fall_capacitance : 0.090772;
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
            "0.307392, 0.308188, 0.309806, 0.311878, 0.313601", \
            "0.315784, 0.316595, 0.317962, 0.319313, 0.320706", \
            "0.333111, 0.33417, 0.335949, 0.337208, 0.338254", \
            "0.377677, 0.379006, 0.38157, 0.384057, 0.385284", \
            "0.491956, 0.493467, 0.49683, 0.501245, 0.503219" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.01, 0.037, 0.136, 0.504, 1.008");
          values ( \
            "0.502219, 0.523448, 0.591927, 0.813677, 1.10557", \
            "0.502121, 0.52342, 0.591887, 0.813715, 1.10557", \
            "0.50235, 0.5234, 0.591857, 0.813663, 1.10561", \
            "0.502286, 0.52327, 0.591693, 0.81368, 1.10571", \
            "0.537802, 0.558535, 0.625962, 0.846628, 1.13862" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.01, 0.037, 0.136, 0.504, 1.008");
          values ( \
            "0.110201, 0.114148, 0.132173, 0.240748, 0.384516", \
            "0.11436, 0.11862, 0.137073, 0.245847, 0.389665", \
            "0.123322, 0.128557, 0.148901, 0.258261, 0.402", \
            "0.144782, 0.152716, 0.183169, 0.291933, 0.434899", \
            "0.177715, 0.191975, 0.239166, 0.376118, 0.522242" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.01, 0.037, 0.136, 0.504, 1.008");
          values ( \
            "0.362157, 0.365652, 0.384152, 0.513102, 0.769555", \
            "0.360734, 0.364263, 0.382478, 0.512469, 0.769237", \
            "0.368866, 0.371699, 0.387636, 0.510972, 0.768374", \
            "0.409603, 0.411742, 0.424754, 0.532572, 0.775354", \
            "0.583888, 0.58176, 0.580556, 0.646877, 0.860793" \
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
            "4.34244, 4.35205, 4.37587, 4.39592, 4.40595", \
            "4.30466, 4.31455, 4.33994, 4.37651, 4.39276", \
            "4.27545, 4.28158, 4.30129, 4.34465, 4.37047", \
            "4.29001, 4.28999, 4.29271, 4.31395, 4.33903", \
            "4.47104, 4.46471, 4.44506, 4.40419, 4.38608" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.01, 0.037, 0.136, 0.504, 1.008");
          values ( \
            "3.82077, 3.6475, 3.0968, 2.02128, 1.91023", \
            "3.79135, 3.62404, 3.08332, 2.01367, 1.90137", \
            "3.72507, 3.57795, 3.07018, 2.00493, 1.89208", \
            "3.65675, 3.52445, 3.07276, 2.01913, 1.89765", \
            "4.32523, 4.15423, 3.57985, 2.20694, 2.01006" \
          );
        }
      }
    }
  }
}
