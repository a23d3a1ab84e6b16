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
    cell_leakage_power : 3473.25;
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
      value : 3121.8;
      related_pg_pin : IOVDD;
    }
    leakage_power () {
      when : "A";
      value : 3824.7;
      related_pg_pin : IOVDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : IOVDD;
      related_ground_pin : IOVSS;
      capacitance : 0.087585;
      rise_capacitance : 0.087558;
      fall_capacitance : 0.0876121;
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
            "0.448661, 0.450538, 0.45575, 0.461686, 0.465224", \
            "0.457158, 0.459677, 0.463831, 0.46869, 0.47184", \
            "0.474772, 0.476866, 0.481485, 0.485424, 0.488798", \
            "0.518151, 0.52096, 0.526329, 0.530462, 0.533178", \
            "0.628694, 0.631644, 0.637839, 0.645068, 0.648084" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.01, 0.037, 0.136, 0.504, 1.008");
          values ( \
            "0.770317, 0.802694, 0.904868, 1.24225, 1.69148", \
            "0.771242, 0.80115, 0.904975, 1.24251, 1.69129", \
            "0.77179, 0.801832, 0.904955, 1.24262, 1.69114", \
            "0.773375, 0.801944, 0.904869, 1.24264, 1.69136", \
            "0.792363, 0.821591, 0.921472, 1.2576, 1.70643" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.01, 0.037, 0.136, 0.504, 1.008");
          values ( \
            "0.174485, 0.179376, 0.200497, 0.333368, 0.536149", \
            "0.179393, 0.18451, 0.206172, 0.339449, 0.542363", \
            "0.189487, 0.195725, 0.219167, 0.354427, 0.557149", \
            "0.213481, 0.221661, 0.251785, 0.393863, 0.59615", \
            "0.267746, 0.282082, 0.335631, 0.499115, 0.697963" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.01, 0.037, 0.136, 0.504, 1.008");
          values ( \
            "0.599537, 0.605322, 0.629159, 0.786989, 1.12137", \
            "0.596075, 0.602473, 0.626851, 0.78755, 1.12105", \
            "0.599077, 0.603378, 0.625763, 0.784956, 1.12021", \
            "0.624704, 0.628759, 0.649827, 0.792196, 1.11897", \
            "0.748396, 0.749447, 0.758521, 0.878598, 1.17313" \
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
            "3.47345, 3.47907, 3.49071, 3.50112, 3.50433", \
            "3.44861, 3.45625, 3.47343, 3.49271, 3.49959", \
            "3.42145, 3.42809, 3.44649, 3.47636, 3.4893", \
            "3.40644, 3.4093, 3.42007, 3.44873, 3.46783", \
            "3.45352, 3.4508, 3.44512, 3.44432, 3.45153" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.01, 0.037, 0.136, 0.504, 1.008");
          values ( \
            "3.81533, 3.66823, 3.16839, 2.0048, 1.59034", \
            "3.79424, 3.64819, 3.15771, 2.00052, 1.58546", \
            "3.73383, 3.59947, 3.13301, 1.99388, 1.57847", \
            "3.57757, 3.46661, 3.07194, 1.98915, 1.5725", \
            "3.53825, 3.42764, 3.0425, 2.0216, 1.59854" \
          );
        }
      }
    }
  }
}
