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
    area : 1383.6;
    cell_leakage_power : 71.6883;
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
      value : 2.32294;
      related_pg_pin : IOVDD;
    }
    leakage_power () {
      when : "A";
      value : 141.054;
      related_pg_pin : IOVDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : IOVDD;
      related_ground_pin : IOVSS;
      capacitance : 0.0923872;
      rise_capacitance : 0.0923691;
      fall_capacitance : 0.0924053;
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
            "0.139662, 0.139915, 0.140285, 0.13963, 0.141279", \
            "0.14751, 0.14714, 0.14743, 0.14755, 0.148357", \
            "0.16436, 0.164407, 0.165008, 0.165189, 0.165401", \
            "0.207557, 0.207851, 0.209466, 0.210717, 0.211333", \
            "0.286751, 0.287346, 0.289354, 0.291916, 0.293057" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.01, 0.037, 0.136, 0.504, 1.008");
          values ( \
            "0.236668, 0.247014, 0.286453, 0.430915, 0.625326", \
            "0.241289, 0.247466, 0.286327, 0.42988, 0.625349", \
            "0.242164, 0.248393, 0.286123, 0.429857, 0.624906", \
            "0.248068, 0.258454, 0.296997, 0.441691, 0.636833", \
            "0.299375, 0.311405, 0.353588, 0.506721, 0.713828" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.01, 0.037, 0.136, 0.504, 1.008");
          values ( \
            "0.0926885, 0.0963667, 0.114803, 0.219134, 0.353964", \
            "0.0952992, 0.0993243, 0.118406, 0.222778, 0.357665", \
            "0.10205, 0.106798, 0.128716, 0.232507, 0.367199", \
            "0.119631, 0.128412, 0.159032, 0.262033, 0.394619", \
            "0.143187, 0.156114, 0.199451, 0.331144, 0.47338" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.01, 0.037, 0.136, 0.504, 1.008");
          values ( \
            "0.26617, 0.26955, 0.289912, 0.438428, 0.674086", \
            "0.263974, 0.268978, 0.286642, 0.437728, 0.673751", \
            "0.273785, 0.277609, 0.294174, 0.438028, 0.673163", \
            "0.325967, 0.329241, 0.339407, 0.466997, 0.686369", \
            "0.51538, 0.512493, 0.513063, 0.598081, 0.78936" \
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
            "4.60941, 4.61961, 4.64237, 4.66778, 4.67764", \
            "4.57192, 4.58098, 4.60602, 4.6457, 4.66314", \
            "4.57782, 4.57955, 4.58702, 4.61819, 4.64165", \
            "4.73047, 4.72141, 4.69834, 4.66532, 4.65959", \
            "5.36343, 5.34843, 5.29785, 5.16756, 5.07133" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.01, 0.037, 0.136, 0.504, 1.008");
          values ( \
            "3.32861, 3.11591, 2.47304, 1.73212, 1.74519", \
            "3.28002, 3.08318, 2.45143, 1.71553, 1.7305", \
            "3.20129, 3.01941, 2.42921, 1.70722, 1.71788", \
            "3.29676, 3.11467, 2.49851, 1.78695, 1.76814", \
            "4.59354, 4.36561, 3.59522, 2.30047, 2.15223" \
          );
        }
      }
    }
  }
}
