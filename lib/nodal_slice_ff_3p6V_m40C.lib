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
    area : 1412.8;
    cell_leakage_power : 82.4373;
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
      value : 4.36291;
      related_pg_pin : IOVDD;
    }
    leakage_power () {
      when : "A";
      value : 160.512;
      related_pg_pin : IOVDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : IOVDD;
      related_ground_pin : IOVSS;
      capacitance : 0.0948155;
      rise_capacitance : 0.0947911;
      fall_capacitance : 0.0948398;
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
            "0.221896, 0.221182, 0.222024, 0.221495, 0.221505", \
            "0.22855, 0.228564, 0.228662, 0.228781, 0.228466", \
            "0.24548, 0.245708, 0.245931, 0.246076, 0.245979", \
            "0.2903, 0.290649, 0.292485, 0.293607, 0.294202", \
            "0.400078, 0.400717, 0.402591, 0.404647, 0.405674" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.01, 0.037, 0.136, 0.504, 1.008");
          values ( \
            "0.352872, 0.368221, 0.41712, 0.56762, 0.761609", \
            "0.352213, 0.367478, 0.417403, 0.567636, 0.761035", \
            "0.352613, 0.367917, 0.41721, 0.56725, 0.760914", \
            "0.35525, 0.370703, 0.419712, 0.570114, 0.764634", \
            "0.400783, 0.416632, 0.465706, 0.616494, 0.813431" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.01, 0.037, 0.136, 0.504, 1.008");
          values ( \
            "0.0832706, 0.087165, 0.106453, 0.195918, 0.308955", \
            "0.0867745, 0.0908142, 0.110344, 0.199835, 0.312831", \
            "0.0951016, 0.0996958, 0.120672, 0.209676, 0.322518", \
            "0.112831, 0.120776, 0.149752, 0.238036, 0.349447", \
            "0.126166, 0.137981, 0.178159, 0.295326, 0.421857" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.01, 0.037, 0.136, 0.504, 1.008");
          values ( \
            "0.261048, 0.264322, 0.281254, 0.393448, 0.596422", \
            "0.261767, 0.264215, 0.280779, 0.392817, 0.596277", \
            "0.275761, 0.277045, 0.290348, 0.39351, 0.594969", \
            "0.334389, 0.33312, 0.342913, 0.426222, 0.614089", \
            "0.540225, 0.536385, 0.529932, 0.56459, 0.721976" \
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
            "5.3842, 5.39865, 5.43008, 5.46792, 5.48406", \
            "5.33813, 5.34955, 5.38196, 5.43594, 5.46368", \
            "5.32041, 5.32522, 5.34254, 5.39142, 5.42865", \
            "5.42834, 5.4238, 5.41425, 5.40442, 5.41605", \
            "5.94729, 5.93798, 5.90511, 5.80924, 5.73219" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.01, 0.037, 0.136, 0.504, 1.008");
          values ( \
            "4.00305, 3.82048, 3.26463, 2.32661, 2.32513", \
            "3.9842, 3.79831, 3.2626, 2.31554, 2.31469", \
            "3.98196, 3.78864, 3.27646, 2.30917, 2.30964", \
            "4.22699, 4.05031, 3.48655, 2.38689, 2.35686", \
            "6.00081, 5.74246, 4.92355, 2.93507, 2.71981" \
          );
        }
      }
    }
  }
}
