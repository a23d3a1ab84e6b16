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
    cell_leakage_power : 12.1072;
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
      value : 5.94991;
      related_pg_pin : IOVDD;
    }
    leakage_power () {
      when : "A";
      value : 18.2645;
      related_pg_pin : IOVDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : IOVDD;
      related_ground_pin : IOVSS;
      capacitance : 0.0909529;
      rise_capacitance : 0.0909363;
      fall_capacitance : 0.0909694;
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
            "0.308844, 0.309917, 0.310938, 0.312754, 0.314205", \
            "0.316136, 0.317103, 0.319145, 0.319789, 0.320719", \
            "0.334229, 0.334892, 0.337087, 0.33749, 0.338338", \
            "0.377652, 0.379814, 0.381978, 0.384111, 0.3851", \
            "0.492414, 0.493951, 0.497234, 0.501515, 0.503374" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.01, 0.037, 0.136, 0.504, 1.008");
          values ( \
            "0.502132, 0.524438, 0.593163, 0.8137, 1.10402", \
            "0.50293, 0.524121, 0.591474, 0.81383, 1.1047", \
            "0.503034, 0.524228, 0.593336, 0.81409, 1.10476", \
            "0.503028, 0.522764, 0.593159, 0.813129, 1.10387", \
            "0.538066, 0.559618, 0.627598, 0.846829, 1.13722" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.01, 0.037, 0.136, 0.504, 1.008");
          values ( \
            "0.110309, 0.11445, 0.132421, 0.240861, 0.384728", \
            "0.114509, 0.118744, 0.137337, 0.245956, 0.389858", \
            "0.12328, 0.128516, 0.149003, 0.25824, 0.401978", \
            "0.144253, 0.152468, 0.183009, 0.291772, 0.434763", \
            "0.177832, 0.192091, 0.238639, 0.375902, 0.522182" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.01, 0.037, 0.136, 0.504, 1.008");
          values ( \
            "0.361335, 0.364836, 0.38329, 0.512564, 0.76954", \
            "0.359961, 0.36348, 0.38147, 0.512471, 0.769137", \
            "0.368797, 0.371866, 0.386944, 0.512371, 0.768346", \
            "0.411314, 0.413839, 0.426861, 0.534637, 0.7766", \
            "0.587076, 0.583043, 0.583748, 0.650081, 0.862133" \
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
            "4.34323, 4.35302, 4.3739, 4.39521, 4.40375", \
            "4.30563, 4.31568, 4.34154, 4.37757, 4.39316", \
            "4.27625, 4.28238, 4.30293, 4.34635, 4.37113", \
            "4.28986, 4.28968, 4.29347, 4.31576, 4.34063", \
            "4.47364, 4.4673, 4.44791, 4.40707, 4.38913" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.01, 0.037, 0.136, 0.504, 1.008");
          values ( \
            "3.7986, 3.62525, 3.07623, 2.01356, 1.90801", \
            "3.7669, 3.6017, 3.06079, 2.00715, 1.90016", \
            "3.70076, 3.55679, 3.04885, 1.99819, 1.89216", \
            "3.6415, 3.50727, 3.05372, 2.01444, 1.89841", \
            "4.31322, 4.1391, 3.57157, 2.20423, 2.01212" \
          );
        }
      }
    }
  }
}
