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
    cell_leakage_power : 0.343031;
    leakage_power () {
      when : "!A&Y";
      value : 0.0695273;
    }
    leakage_power () {
      when : "A&!Y";
      value : 0.616534;
    }
    pin (A) {
      direction : input;
      capacitance : 0.00636701;
      rise_capacitance : 0.00636589;
      fall_capacitance : 0.00636701;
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
            "0.0377343, 0.0605117, 0.152894, 0.241227, 0.329266", \
            "0.0562462, 0.0836582, 0.174761, 0.263128, 0.351237", \
            "0.0877465, 0.12905, 0.245185, 0.332357, 0.419617", \
            "0.132827, 0.191034, 0.351306, 0.465966, 0.56269", \
            "0.200675, 0.28134, 0.500523, 0.653404, 0.783183" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0272196, 0.0566297, 0.184211, 0.308621, 0.433041", \
            "0.043904, 0.0648718, 0.184794, 0.308837, 0.433287", \
            "0.0738278, 0.105474, 0.208158, 0.316999, 0.434664", \
            "0.116466, 0.161435, 0.290283, 0.388274, 0.487992", \
            "0.186064, 0.249882, 0.419337, 0.543556, 0.653566" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.0368852, 0.0583253, 0.14571, 0.22926, 0.312534", \
            "0.0499502, 0.0766509, 0.163616, 0.247151, 0.330452", \
            "0.0644224, 0.105433, 0.220919, 0.304929, 0.387418", \
            "0.074987, 0.132752, 0.292967, 0.407032, 0.503805", \
            "0.0745962, 0.154125, 0.372819, 0.526079, 0.655636" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0230599, 0.0494949, 0.164173, 0.276069, 0.387982", \
            "0.037804, 0.0588015, 0.164823, 0.276499, 0.388232", \
            "0.0693053, 0.100297, 0.193412, 0.288378, 0.391843", \
            "0.114575, 0.159595, 0.28126, 0.372308, 0.457645", \
            "0.18695, 0.252135, 0.418775, 0.534664, 0.635934" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          values ( \
            "0.0500286, 0.052287, 0.0550248, 0.0557155, 0.0560185", \
            "0.0524739, 0.0519002, 0.0536137, 0.0543912, 0.0548294", \
            "0.0697289, 0.0670031, 0.060944, 0.0593308, 0.0585481", \
            "0.108545, 0.102533, 0.0888473, 0.0818494, 0.0775338", \
            "0.188538, 0.180036, 0.156947, 0.143164, 0.133242" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "-0.0193725, -0.0171656, -0.014378, -0.0137334, -0.0134399", \
            "-0.0169194, -0.0166426, -0.0150371, -0.014332, -0.0139573", \
            "-0.000298836, -0.00317596, -0.00788551, -0.00936982, -0.0101222", \
            "0.0383212, 0.0328259, 0.019696, 0.0131846, 0.00908177", \
            "0.118505, 0.110787, 0.0888844, 0.0753491, 0.0655841" \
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
