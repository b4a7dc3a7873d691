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
    cell_leakage_power : 55.5508;
    leakage_power () {
      when : "!A&Y";
      value : 10.1426;
    }
    leakage_power () {
      when : "A&!Y";
      value : 100.959;
    }
    pin (A) {
      direction : input;
      capacitance : 0.00622729;
      rise_capacitance : 0.00622543;
      fall_capacitance : 0.00622729;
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
            "0.0532264, 0.0870156, 0.22427, 0.356097, 0.487638", \
            "0.0738168, 0.107987, 0.245318, 0.377484, 0.509223", \
            "0.106193, 0.160421, 0.312531, 0.443987, 0.575455", \
            "0.14678, 0.222413, 0.433875, 0.582483, 0.712909", \
            "0.199095, 0.303668, 0.591353, 0.793843, 0.964969" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0420355, 0.0861727, 0.27822, 0.465415, 0.652624", \
            "0.053191, 0.0899415, 0.2786, 0.465547, 0.652776", \
            "0.0908454, 0.133983, 0.289272, 0.466081, 0.652861", \
            "0.140148, 0.197918, 0.369049, 0.517007, 0.679446", \
            "0.221056, 0.300992, 0.522333, 0.688719, 0.833701" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.0550167, 0.0884744, 0.22422, 0.354314, 0.484066", \
            "0.0742474, 0.10772, 0.24374, 0.374229, 0.504232", \
            "0.105157, 0.158269, 0.30762, 0.437208, 0.566867", \
            "0.14026, 0.215069, 0.424011, 0.570648, 0.698876", \
            "0.181967, 0.285289, 0.57071, 0.771333, 0.940488" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0376231, 0.0792288, 0.260756, 0.43775, 0.614739", \
            "0.0465524, 0.0823347, 0.261215, 0.438016, 0.614909", \
            "0.0845794, 0.125191, 0.271485, 0.438369, 0.615019", \
            "0.135233, 0.191885, 0.35405, 0.490608, 0.64278", \
            "0.214679, 0.296017, 0.512999, 0.669689, 0.804315" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          values ( \
            "0.0423017, 0.0440651, 0.0456816, 0.0460141, 0.0461603", \
            "0.0415471, 0.0425379, 0.0444137, 0.0450063, 0.0452968", \
            "0.0488102, 0.0474143, 0.0459141, 0.0458546, 0.0458961", \
            "0.0661387, 0.0626141, 0.0558605, 0.0531966, 0.0517531", \
            "0.103554, 0.0979655, 0.0844056, 0.0773179, 0.0726377" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "-0.0145059, -0.0126311, -0.0106737, -0.0102577, -0.0100742", \
            "-0.0152573, -0.0140489, -0.0117796, -0.0110593, -0.0106955", \
            "-0.00866672, -0.00974256, -0.010558, -0.010467, -0.0103461", \
            "0.00884148, 0.00579946, -0.00035834, -0.00282304, -0.0041933", \
            "0.0465259, 0.0417609, 0.0293603, 0.0225347, 0.017976" \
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
