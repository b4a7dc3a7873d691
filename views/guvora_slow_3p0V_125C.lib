library (guvora_slow_3p0V_125C) {
  comment : "written by guvora lib from ngspice runs on the netlists of signoff extract";
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 3;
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
  operating_conditions (slow_3p0V_125C) {
    process : 1;
    temperature : 125;
    voltage : 3;
  }
  default_operating_conditions : slow_3p0V_125C;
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
    cell_leakage_power : 53.6585;
    leakage_power () {
      when : "!A&Y";
      value : 10.1968;
    }
    leakage_power () {
      when : "A&!Y";
      value : 97.1201;
    }
    pin (A) {
      direction : input;
      capacitance : 0.00610371;
      rise_capacitance : 0.00610188;
      fall_capacitance : 0.00610371;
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
            "0.0543017, 0.0895444, 0.232493, 0.369804, 0.506814", \
            "0.0751702, 0.110359, 0.253496, 0.391132, 0.528359", \
            "0.108863, 0.164239, 0.320576, 0.457565, 0.594528", \
            "0.152068, 0.229236, 0.44485, 0.596397, 0.732157", \
            "0.209825, 0.316228, 0.60868, 0.815122, 0.98979" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0430078, 0.0890669, 0.289121, 0.484102, 0.679082", \
            "0.0535721, 0.0922766, 0.289495, 0.484318, 0.679238", \
            "0.0917331, 0.136027, 0.299027, 0.484398, 0.679247", \
            "0.141672, 0.2002, 0.376362, 0.532118, 0.703068", \
            "0.220638, 0.302656, 0.530406, 0.701808, 0.852253" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.0541233, 0.0872892, 0.222107, 0.35141, 0.480393", \
            "0.073228, 0.106702, 0.241776, 0.371444, 0.50063", \
            "0.103015, 0.156365, 0.305637, 0.434469, 0.563324", \
            "0.135528, 0.211056, 0.420725, 0.567414, 0.695049", \
            "0.171953, 0.276443, 0.563644, 0.764871, 0.934203" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0369873, 0.0784256, 0.258905, 0.43486, 0.61083", \
            "0.0462682, 0.0816939, 0.259271, 0.435077, 0.611022", \
            "0.0844732, 0.125179, 0.270001, 0.435665, 0.611033", \
            "0.135712, 0.192466, 0.35371, 0.48899, 0.639565", \
            "0.21504, 0.296834, 0.513879, 0.669607, 0.803311" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          values ( \
            "0.0411113, 0.0428912, 0.0445151, 0.0448493, 0.0449957", \
            "0.0403347, 0.0413484, 0.043237, 0.0438377, 0.044131", \
            "0.0474649, 0.046059, 0.0446441, 0.0446093, 0.0446672", \
            "0.0644631, 0.0609857, 0.0543393, 0.0517411, 0.0503369", \
            "0.10119, 0.0956603, 0.082311, 0.0753406, 0.0707435" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "-0.0139263, -0.0121114, -0.0102605, -0.00987364, -0.00970312", \
            "-0.0146163, -0.013436, -0.0112814, -0.0105897, -0.0102514", \
            "-0.00816497, -0.00923325, -0.0100455, -0.00997898, -0.00988032", \
            "0.00900437, 0.00595891, -0.000124032, -0.00253738, -0.00388055", \
            "0.0459873, 0.0412034, 0.0288626, 0.0221375, 0.0176685" \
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
