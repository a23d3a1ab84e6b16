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
    cell_leakage_power : 82.5124;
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
      value : 4.44604;
      related_pg_pin : IOVDD;
    }
    leakage_power () {
      when : "A";
      value : 160.579;
      related_pg_pin : IOVDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : IOVDD;
      related_ground_pin : IOVSS;
      capacitance : 0.0949145;
      rise_capacitance : 0.0948387;
      fall_capacitance : 0.0949903;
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
            "0.220029, 0.220185, 0.220377, 0.220342, 0.220822", \
            "0.227582, 0.227886, 0.228134, 0.227683, 0.227935", \
            "0.244504, 0.245016, 0.245783, 0.245721, 0.245826", \
            "0.289612, 0.290296, 0.291652, 0.29294, 0.293461", \
            "0.399341, 0.400117, 0.40181, 0.404166, 0.405291" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.01, 0.037, 0.136, 0.504, 1.008");
          values ( \
            "0.352425, 0.368125, 0.41669, 0.566987, 0.76254", \
            "0.352418, 0.368027, 0.416712, 0.566973, 0.762597", \
            "0.352349, 0.367983, 0.416704, 0.566978, 0.762555", \
            "0.354878, 0.370719, 0.419276, 0.56949, 0.765289", \
            "0.400492, 0.416275, 0.464752, 0.615773, 0.813272" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.01, 0.037, 0.136, 0.504, 1.008");
          values ( \
            "0.0832743, 0.0871403, 0.106287, 0.195845, 0.308798", \
            "0.0867603, 0.0908373, 0.1103, 0.199752, 0.312685", \
            "0.0951344, 0.0997619, 0.120698, 0.209658, 0.322439", \
            "0.112998, 0.121263, 0.15001, 0.238118, 0.349579", \
            "0.126759, 0.138749, 0.178562, 0.295573, 0.422083" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.01, 0.037, 0.136, 0.504, 1.008");
          values ( \
            "0.26215, 0.26531, 0.281978, 0.391912, 0.595354", \
            "0.263415, 0.265813, 0.281154, 0.39116, 0.595065", \
            "0.276379, 0.278703, 0.291122, 0.39244, 0.594089", \
            "0.332885, 0.333589, 0.340917, 0.424394, 0.611702", \
            "0.537884, 0.534669, 0.528183, 0.562007, 0.72173" \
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
            "5.38808, 5.40143, 5.43133, 5.47058, 5.48697", \
            "5.3375, 5.3485, 5.38023, 5.43586, 5.46259", \
            "5.32103, 5.32531, 5.34144, 5.3901, 5.4276", \
            "5.42757, 5.42344, 5.41242, 5.40303, 5.41498", \
            "5.94223, 5.93276, 5.89972, 5.80409, 5.7273" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.01, 0.037, 0.136, 0.504, 1.008");
          values ( \
            "4.0444, 3.85485, 3.29819, 2.33302, 2.32972", \
            "4.0277, 3.84509, 3.28681, 2.31962, 2.31641", \
            "4.01687, 3.8527, 3.30625, 2.31611, 2.30938", \
            "4.23963, 4.06736, 3.50041, 2.3917, 2.35959", \
            "6.00674, 5.75856, 4.93073, 2.94741, 2.71693" \
          );
        }
      }
    }
  }
}
