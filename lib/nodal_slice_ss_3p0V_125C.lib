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
    area : 1278;
    cell_leakage_power : 2957.6;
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
      value : 2067.02;
      related_pg_pin : IOVDD;
    }
    leakage_power () {
      when : "A";
      value : 3848.19;
      related_pg_pin : IOVDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : IOVDD;
      related_ground_pin : IOVSS;
      capacitance : 0.095084;
      rise_capacitance : 0.0949218;
      fall_capacitance : 0.0952463;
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
            "0.458001, 0.460265, 0.464972, 0.470729, 0.474122", \
            "0.467357, 0.46948, 0.473412, 0.478045, 0.481123", \
            "0.485267, 0.487604, 0.491592, 0.495342, 0.497837", \
            "0.528521, 0.531264, 0.536196, 0.540372, 0.542416", \
            "0.638301, 0.641485, 0.6477, 0.654052, 0.65622" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.01, 0.037, 0.136, 0.504, 1.008");
          values ( \
            "0.711974, 0.743868, 0.84779, 1.18547, 1.63466", \
            "0.711917, 0.743846, 0.847759, 1.18546, 1.63468", \
            "0.711887, 0.743832, 0.847735, 1.1855, 1.63466", \
            "0.711974, 0.743792, 0.84769, 1.18549, 1.6347", \
            "0.726731, 0.758075, 0.860811, 1.19764, 1.64688" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.01, 0.037, 0.136, 0.504, 1.008");
          values ( \
            "0.163009, 0.167599, 0.188116, 0.322108, 0.52202", \
            "0.167975, 0.172883, 0.193968, 0.328425, 0.528336", \
            "0.178068, 0.184198, 0.207509, 0.343325, 0.543224", \
            "0.201741, 0.210433, 0.241145, 0.382749, 0.582391", \
            "0.250442, 0.265833, 0.32171, 0.487709, 0.683836" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.01, 0.037, 0.136, 0.504, 1.008");
          values ( \
            "0.585457, 0.589827, 0.611854, 0.768464, 1.09152", \
            "0.582, 0.587091, 0.610248, 0.767849, 1.09115", \
            "0.584484, 0.588622, 0.609349, 0.766235, 1.09038", \
            "0.610126, 0.614034, 0.633986, 0.774502, 1.08917", \
            "0.743869, 0.744032, 0.752449, 0.862531, 1.14476" \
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
            "2.71854, 2.7267, 2.7419, 2.7578, 2.75809", \
            "2.69607, 2.70495, 2.72439, 2.74676, 2.75462", \
            "2.66836, 2.67559, 2.69559, 2.7285, 2.74299", \
            "2.64942, 2.65294, 2.66515, 2.69764, 2.71924", \
            "2.68277, 2.6812, 2.67822, 2.6832, 2.69553" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.01, 0.037, 0.136, 0.504, 1.008");
          values ( \
            "4.49627, 4.34063, 3.83714, 2.69692, 2.22604", \
            "4.46877, 4.31997, 3.82421, 2.69043, 2.22", \
            "4.40421, 4.27013, 3.8015, 2.68079, 2.21076", \
            "4.25269, 4.14589, 3.75777, 2.67652, 2.20297", \
            "4.28757, 4.1734, 3.78129, 2.72333, 2.22861" \
          );
        }
      }
    }
  }
}
