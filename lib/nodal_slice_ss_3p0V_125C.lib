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
    area : 1195.2;
    cell_leakage_power : 2957.59;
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
      value : 2085.76;
      related_pg_pin : IOVDD;
    }
    leakage_power () {
      when : "A";
      value : 3829.42;
      related_pg_pin : IOVDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : IOVDD;
      related_ground_pin : IOVSS;
      capacitance : 0.0802142;
      rise_capacitance : 0.0801351;
      fall_capacitance : 0.0802934;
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
            "0.437763, 0.440291, 0.445198, 0.450939, 0.454365", \
            "0.447055, 0.449405, 0.453656, 0.458481, 0.461644", \
            "0.465254, 0.467787, 0.472101, 0.476187, 0.478851", \
            "0.509051, 0.511969, 0.517212, 0.52179, 0.524151", \
            "0.619001, 0.622361, 0.628907, 0.635744, 0.638267" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.01, 0.037, 0.136, 0.504, 1.008");
          values ( \
            "0.716588, 0.748752, 0.851938, 1.17924, 1.61285", \
            "0.716556, 0.748732, 0.851934, 1.17925, 1.61288", \
            "0.717629, 0.748802, 0.851906, 1.17927, 1.61287", \
            "0.720097, 0.749357, 0.851856, 1.17926, 1.61292", \
            "0.73537, 0.76501, 0.86603, 1.19218, 1.62575" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.01, 0.037, 0.136, 0.504, 1.008");
          values ( \
            "0.148499, 0.153968, 0.178068, 0.325636, 0.531968", \
            "0.153856, 0.159577, 0.184193, 0.332092, 0.538411", \
            "0.164873, 0.171665, 0.198238, 0.347214, 0.553504", \
            "0.19071, 0.199662, 0.23386, 0.387044, 0.592966", \
            "0.246718, 0.264109, 0.322949, 0.492718, 0.694853" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.01, 0.037, 0.136, 0.504, 1.008");
          values ( \
            "0.549373, 0.55519, 0.583028, 0.764298, 1.1216", \
            "0.546707, 0.552809, 0.581772, 0.763746, 1.12131", \
            "0.550627, 0.555827, 0.581847, 0.762347, 1.12064", \
            "0.578764, 0.583764, 0.607943, 0.770885, 1.11944", \
            "0.714956, 0.715823, 0.727828, 0.85833, 1.17429" \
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
            "2.55254, 2.55833, 2.56954, 2.58377, 2.58407", \
            "2.5315, 2.53894, 2.55526, 2.57413, 2.58073", \
            "2.50771, 2.51389, 2.531, 2.55889, 2.571", \
            "2.49642, 2.49901, 2.50851, 2.53487, 2.55232", \
            "2.54161, 2.53912, 2.53349, 2.53216, 2.53918" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.01, 0.037, 0.136, 0.504, 1.008");
          values ( \
            "4.07487, 3.93262, 3.47176, 2.49027, 2.20052", \
            "4.05611, 3.91699, 3.46237, 2.48544, 2.196", \
            "4.00545, 3.87911, 3.4467, 2.47891, 2.18965", \
            "3.88142, 3.78006, 3.4176, 2.47846, 2.18596", \
            "3.93919, 3.82908, 3.45655, 2.52605, 2.21614" \
          );
        }
      }
    }
  }
}
