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
  cell (MAJ3_X1) {
    area : 31.4496;
    cell_leakage_power : 153.467;
    leakage_power () {
      when : "!A&!B&!C&!X";
      value : 105.677;
    }
    leakage_power () {
      when : "!A&!B&C&!X";
      value : 115.82;
    }
    leakage_power () {
      when : "!A&B&!C&!X";
      value : 115.241;
    }
    leakage_power () {
      when : "!A&B&C&X";
      value : 215.702;
    }
    leakage_power () {
      when : "A&!B&!C&!X";
      value : 114.166;
    }
    leakage_power () {
      when : "A&!B&C&X";
      value : 175.53;
    }
    leakage_power () {
      when : "A&B&!C&X";
      value : 259.126;
    }
    leakage_power () {
      when : "A&B&C&X";
      value : 126.472;
    }
    pin (A) {
      direction : input;
      capacitance : 0.0120722;
      rise_capacitance : 0.0120722;
      fall_capacitance : 0.0120658;
      max_transition : 1.5;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0118112;
      rise_capacitance : 0.0118112;
      fall_capacitance : 0.0118048;
      max_transition : 1.5;
    }
    pin (C) {
      direction : input;
      capacitance : 0.00528296;
      rise_capacitance : 0.00528184;
      fall_capacitance : 0.00528296;
      max_transition : 1.5;
    }
    pin (X) {
      direction : output;
      function : "(A&B)|(B&C)|(C&A)";
      max_capacitance : 0.064;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ( \
            "0.435166, 0.486668, 0.652946, 0.794517, 0.931798", \
            "0.445901, 0.497658, 0.664018, 0.805481, 0.94272", \
            "0.489578, 0.541444, 0.70751, 0.848839, 0.986008", \
            "0.60068, 0.652535, 0.817548, 0.958369, 1.09531", \
            "0.768332, 0.823338, 0.993591, 1.13642, 1.27498" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0912229, 0.136808, 0.3195, 0.502199, 0.689037", \
            "0.0939581, 0.13871, 0.319935, 0.502363, 0.689143", \
            "0.0943261, 0.139622, 0.320018, 0.502399, 0.689008", \
            "0.0982626, 0.142471, 0.321349, 0.502898, 0.689247", \
            "0.112288, 0.156599, 0.33404, 0.513542, 0.697667" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.445886, 0.500219, 0.67233, 0.814972, 0.951412", \
            "0.454974, 0.509368, 0.681529, 0.824115, 0.960517", \
            "0.499144, 0.553491, 0.725303, 0.867797, 1.00418", \
            "0.616364, 0.670841, 0.841548, 0.983565, 1.11974", \
            "0.798228, 0.855575, 1.03156, 1.1764, 1.31495" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0938636, 0.139717, 0.313045, 0.482823, 0.656648", \
            "0.0960159, 0.141377, 0.313733, 0.483157, 0.656816", \
            "0.0971859, 0.14152, 0.314112, 0.48326, 0.656772", \
            "0.102235, 0.145929, 0.316174, 0.484503, 0.657536", \
            "0.116268, 0.16137, 0.330589, 0.497961, 0.668865" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          values ( \
            "0.0351731, 0.0342551, 0.0347948, 0.0353859, 0.0357175", \
            "0.0327918, 0.0318557, 0.032344, 0.0329252, 0.0332536", \
            "0.0307246, 0.0296836, 0.0298658, 0.0304197, 0.0307797", \
            "0.0375504, 0.0358199, 0.034756, 0.0349321, 0.0351621", \
            "0.0618252, 0.0590099, 0.055775, 0.0550726, 0.0548709" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.162257, 0.16144, 0.16156, 0.161977, 0.162212", \
            "0.159621, 0.158686, 0.15873, 0.159135, 0.159367", \
            "0.15735, 0.156174, 0.155873, 0.156248, 0.156511", \
            "0.164585, 0.162735, 0.161179, 0.161169, 0.16129", \
            "0.188751, 0.185982, 0.182369, 0.181527, 0.181238" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ( \
            "0.412033, 0.463495, 0.629639, 0.771169, 0.908466", \
            "0.41509, 0.466787, 0.632977, 0.774391, 0.911594", \
            "0.44374, 0.495443, 0.661352, 0.802646, 0.939813", \
            "0.517166, 0.570114, 0.73687, 0.877918, 1.0149", \
            "0.629071, 0.685447, 0.859071, 1.00273, 1.1411" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0911517, 0.1368, 0.319532, 0.502205, 0.689043", \
            "0.0935654, 0.138573, 0.320059, 0.502377, 0.689053", \
            "0.0949854, 0.139469, 0.320263, 0.502304, 0.689024", \
            "0.0998445, 0.145207, 0.323261, 0.503851, 0.689749", \
            "0.113747, 0.1593, 0.337117, 0.515585, 0.699158" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.438017, 0.492246, 0.664137, 0.80674, 0.943191", \
            "0.44427, 0.498735, 0.67077, 0.813334, 0.949737", \
            "0.470824, 0.524926, 0.696666, 0.839428, 0.975988", \
            "0.531185, 0.587056, 0.759995, 0.902413, 1.0387", \
            "0.638889, 0.697717, 0.877249, 1.02265, 1.1608" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0939108, 0.139702, 0.31307, 0.482832, 0.656646", \
            "0.096105, 0.141343, 0.313607, 0.483056, 0.656778", \
            "0.0944442, 0.140314, 0.313352, 0.483156, 0.656861", \
            "0.103906, 0.148966, 0.31844, 0.485661, 0.658208", \
            "0.11674, 0.163578, 0.33336, 0.499248, 0.669776" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_template) {
          values ( \
            "0.0317434, 0.0307127, 0.0309771, 0.0315671, 0.0319487", \
            "0.0286318, 0.0275893, 0.0278166, 0.0283903, 0.0287646", \
            "0.0272132, 0.0261092, 0.0261044, 0.0266392, 0.027026", \
            "0.0359104, 0.0339477, 0.032743, 0.032855, 0.0330775", \
            "0.0635712, 0.0607849, 0.057418, 0.0566323, 0.0563893" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.170386, 0.169311, 0.169319, 0.169807, 0.170128", \
            "0.16794, 0.166816, 0.166786, 0.167262, 0.167579", \
            "0.166429, 0.165159, 0.164839, 0.165272, 0.165601", \
            "0.174691, 0.172836, 0.171217, 0.171221, 0.171377", \
            "0.202108, 0.199333, 0.195679, 0.194802, 0.194505" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ( \
            "0.354758, 0.405579, 0.57065, 0.71161, 0.848489", \
            "0.371087, 0.42215, 0.587268, 0.728126, 0.864931", \
            "0.425037, 0.476115, 0.640985, 0.781794, 0.918617", \
            "0.533748, 0.585458, 0.750409, 0.890876, 1.02752", \
            "0.680482, 0.735201, 0.904663, 1.04655, 1.18412" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0883563, 0.133953, 0.317203, 0.500118, 0.687058", \
            "0.0906648, 0.135975, 0.317781, 0.500366, 0.687142", \
            "0.0919986, 0.136848, 0.318126, 0.500379, 0.687227", \
            "0.0973817, 0.141895, 0.321077, 0.501868, 0.687919", \
            "0.113201, 0.157662, 0.332809, 0.511724, 0.695726" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.368668, 0.422556, 0.594397, 0.738267, 0.878434", \
            "0.383644, 0.437744, 0.609651, 0.752806, 0.892953", \
            "0.439006, 0.492935, 0.66456, 0.808329, 0.948527", \
            "0.554369, 0.609001, 0.780585, 0.923033, 1.0619", \
            "0.722244, 0.779325, 0.954207, 1.0985, 1.23775" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0916787, 0.13765, 0.312458, 0.499721, 0.670961", \
            "0.0941463, 0.139153, 0.312953, 0.500087, 0.671158", \
            "0.0950075, 0.1395, 0.313589, 0.500513, 0.671424", \
            "0.100396, 0.146217, 0.317094, 0.485254, 0.673939", \
            "0.115649, 0.160779, 0.329461, 0.497188, 0.687775" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power (energy_template) {
          values ( \
            "0.0488182, 0.0479092, 0.0483503, 0.0488842, 0.0492036", \
            "0.048246, 0.0473149, 0.0477119, 0.0482376, 0.048553", \
            "0.04918, 0.0481315, 0.0482019, 0.0487024, 0.0490458", \
            "0.0587168, 0.0566789, 0.0552183, 0.0552218, 0.055375", \
            "0.0837803, 0.0806219, 0.0766333, 0.0755898, 0.0751968" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.123866, 0.122929, 0.122848, 0.12319, 0.12341", \
            "0.122963, 0.121942, 0.121807, 0.122138, 0.122353", \
            "0.123675, 0.122455, 0.122007, 0.12232, 0.122562", \
            "0.133445, 0.131473, 0.129461, 0.129264, 0.129298", \
            "0.158552, 0.155401, 0.150988, 0.149751, 0.149227" \
          );
        }
      }
    }
  }
}
