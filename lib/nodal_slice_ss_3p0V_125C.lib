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
    area : 1406.4;
    cell_leakage_power : 3873.79;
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
      value : 3407.31;
      related_pg_pin : IOVDD;
    }
    leakage_power () {
      when : "A";
      value : 4340.26;
      related_pg_pin : IOVDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : IOVDD;
      related_ground_pin : IOVSS;
      capacitance : 0.0828172;
      rise_capacitance : 0.0828035;
      fall_capacitance : 0.0828308;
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
            "0.279238, 0.280773, 0.284063, 0.287963, 0.291202", \
            "0.287413, 0.288219, 0.291986, 0.295499, 0.298136", \
            "0.305426, 0.306603, 0.309577, 0.311581, 0.314815", \
            "0.348561, 0.35041, 0.354062, 0.356902, 0.360156", \
            "0.453744, 0.456055, 0.4608, 0.465851, 0.467885" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.01, 0.037, 0.136, 0.504, 1.008");
          values ( \
            "0.489282, 0.513781, 0.601871, 0.932385, 1.38544", \
            "0.491884, 0.513555, 0.602241, 0.932406, 1.38546", \
            "0.501722, 0.518097, 0.60242, 0.932391, 1.38554", \
            "0.510096, 0.521825, 0.602507, 0.932705, 1.38601", \
            "0.547392, 0.562491, 0.645798, 0.973873, 1.42838" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.01, 0.037, 0.136, 0.504, 1.008");
          values ( \
            "0.195833, 0.201389, 0.223631, 0.372524, 0.611717", \
            "0.2, 0.205988, 0.228718, 0.378502, 0.617729", \
            "0.208675, 0.215307, 0.240408, 0.392817, 0.63202", \
            "0.22961, 0.238384, 0.269828, 0.431922, 0.670701", \
            "0.283181, 0.298561, 0.354896, 0.538086, 0.773205" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.01, 0.037, 0.136, 0.504, 1.008");
          values ( \
            "0.622925, 0.628596, 0.65823, 0.84186, 1.25414", \
            "0.620564, 0.626004, 0.656253, 0.840883, 1.25346", \
            "0.619451, 0.624656, 0.651009, 0.83868, 1.25291", \
            "0.63651, 0.643863, 0.668128, 0.842563, 1.25031", \
            "0.749407, 0.748948, 0.763262, 0.916286, 1.29486" \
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
            "2.86859, 2.87232, 2.88077, 2.88757, 2.89125", \
            "2.84921, 2.85504, 2.86712, 2.88133, 2.88676", \
            "2.82732, 2.83245, 2.84745, 2.8698, 2.87959", \
            "2.82436, 2.82587, 2.83261, 2.85216, 2.86578", \
            "2.90188, 2.89632, 2.88392, 2.87008, 2.87005" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.01, 0.037, 0.136, 0.504, 1.008");
          values ( \
            "3.4102, 3.25862, 2.73686, 1.45783, 1.20036", \
            "3.38462, 3.23703, 2.72149, 1.44795, 1.19206", \
            "3.31936, 3.17954, 2.68574, 1.43482, 1.18143", \
            "3.13573, 3.01844, 2.58975, 1.41982, 1.17288", \
            "3.0177, 2.89344, 2.467, 1.42477, 1.19999" \
          );
        }
      }
    }
  }
}
