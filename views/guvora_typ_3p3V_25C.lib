library (guvora_typ_3p3V_25C) {
  comment : "written by guvora lib from ngspice runs on the netlists of signoff extract";
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 3.3;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  default_max_transition : 1.5;
  operating_conditions (typ_3p3V_25C) {
    process : 1;
    temperature : 25;
    voltage : 3.3;
  }
  default_operating_conditions : typ_3p3V_25C;
  lu_table_template (delay_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.03, 0.1, 0.3, 0.7, 1.5");
    index_2 ("0.002, 0.0065, 0.026, 0.045, 0.064");
  }
  power_lut_template (energy_template) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.03, 0.1, 0.3, 0.7, 1.5");
    index_2 ("0.002, 0.0065, 0.026, 0.045, 0.064");
  }
  cell (INV_X1) {
    area : 9.6768;
    cell_leakage_power : 0.354721;
    leakage_power () {
      when : "!A&Y";
      value : 0.0691881;
    }
    leakage_power () {
      when : "A&!Y";
      value : 0.640253;
    }
    pin (A) {
      direction : input;
      capacitance : 0.00649562;
      rise_capacitance : 0.00649417;
      fall_capacitance : 0.00649562;
      max_transition : 1.5;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.064;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ( \
            "0.0371423, 0.0589658, 0.147694, 0.232553, 0.317119", \
            "0.0550283, 0.0819435, 0.169688, 0.254455, 0.339131", \
            "0.0853192, 0.125847, 0.23964, 0.323693, 0.407577", \
            "0.127687, 0.184865, 0.342366, 0.454696, 0.549508", \
            "0.189559, 0.269123, 0.485284, 0.635731, 0.763067" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0265763, 0.0547856, 0.177362, 0.296859, 0.416393", \
            "0.0440594, 0.06395, 0.17792, 0.297151, 0.416636", \
            "0.073389, 0.104577, 0.202406, 0.306377, 0.418555", \
            "0.117272, 0.160378, 0.285596, 0.38044, 0.474933", \
            "0.185607, 0.248717, 0.414859, 0.535219, 0.641878" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.0374157, 0.0590648, 0.147066, 0.23114, 0.314918", \
            "0.0508755, 0.0774546, 0.164904, 0.248964, 0.332777", \
            "0.0665117, 0.10727, 0.222521, 0.306841, 0.389801", \
            "0.0798788, 0.137064, 0.29644, 0.410275, 0.507083", \
            "0.0849698, 0.163752, 0.380921, 0.533355, 0.662498" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0234979, 0.0499192, 0.16535, 0.277898, 0.390466", \
            "0.0380347, 0.0589876, 0.165907, 0.278316, 0.390768", \
            "0.0696523, 0.100309, 0.193952, 0.289752, 0.39423", \
            "0.114299, 0.158578, 0.281016, 0.372678, 0.45881", \
            "0.186272, 0.250986, 0.41727, 0.533905, 0.63576" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          values ( \
            "0.0515169, 0.0537699, 0.0565208, 0.0571703, 0.0574828", \
            "0.0539968, 0.0533198, 0.0551479, 0.0558885, 0.056315", \
            "0.0716408, 0.0688414, 0.0626802, 0.0610224, 0.0602052", \
            "0.111183, 0.105103, 0.0911973, 0.0840787, 0.07967", \
            "0.192662, 0.184084, 0.160665, 0.146641, 0.136553" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "-0.0202097, -0.0179027, -0.014974, -0.0142925, -0.0139825", \
            "-0.017716, -0.0174469, -0.0157347, -0.0149711, -0.0145581", \
            "-0.000768682, -0.00364064, -0.00842093, -0.00992404, -0.0106773", \
            "0.0385983, 0.0331189, 0.0198879, 0.0132589, 0.00906738", \
            "0.120279, 0.112597, 0.0906565, 0.0769903, 0.0670799" \
          );
        }
      }
    }
  }
  cell (FILL) {
    area : 2.4192;
    dont_touch : true;
    dont_use : true;
    is_filler_cell : true;
  }
}
