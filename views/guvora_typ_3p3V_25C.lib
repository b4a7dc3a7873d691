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
  cell (MAJ3_X1) {
    area : 31.4496;
    cell_leakage_power : 0.830987;
    leakage_power () {
      when : "!A&!B&!C&!X";
      value : 0.664776;
    }
    leakage_power () {
      when : "!A&!B&C&!X";
      value : 0.732179;
    }
    leakage_power () {
      when : "!A&B&!C&!X";
      value : 0.731616;
    }
    leakage_power () {
      when : "!A&B&C&X";
      value : 0.841784;
    }
    leakage_power () {
      when : "A&!B&!C&!X";
      value : 0.725294;
    }
    leakage_power () {
      when : "A&!B&C&X";
      value : 1.13192;
    }
    leakage_power () {
      when : "A&B&!C&X";
      value : 0.932744;
    }
    leakage_power () {
      when : "A&B&C&X";
      value : 0.887583;
    }
    pin (A) {
      direction : input;
      capacitance : 0.0125108;
      rise_capacitance : 0.0125108;
      fall_capacitance : 0.0125047;
      max_transition : 1.5;
    }
    pin (B) {
      direction : input;
      capacitance : 0.012246;
      rise_capacitance : 0.012246;
      fall_capacitance : 0.0122407;
      max_transition : 1.5;
    }
    pin (C) {
      direction : input;
      capacitance : 0.00550498;
      rise_capacitance : 0.00550206;
      fall_capacitance : 0.00550498;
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
            "0.275781, 0.308144, 0.413961, 0.504668, 0.592765", \
            "0.285922, 0.31866, 0.424629, 0.515143, 0.603139", \
            "0.33214, 0.364791, 0.470276, 0.560493, 0.648446", \
            "0.417111, 0.451098, 0.558573, 0.649704, 0.737631", \
            "0.532312, 0.568756, 0.679479, 0.771121, 0.859621" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0574251, 0.0865291, 0.203432, 0.32024, 0.439655", \
            "0.0604176, 0.0894173, 0.204155, 0.320603, 0.439715", \
            "0.0600249, 0.0898413, 0.204516, 0.320515, 0.43975", \
            "0.0684972, 0.096956, 0.210802, 0.325067, 0.44278", \
            "0.0813013, 0.109022, 0.220148, 0.332668, 0.449946" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.284906, 0.319744, 0.429895, 0.521294, 0.608917", \
            "0.294023, 0.329229, 0.439612, 0.530932, 0.6185", \
            "0.34778, 0.382921, 0.492767, 0.583946, 0.671469", \
            "0.457598, 0.494151, 0.606768, 0.698585, 0.78604", \
            "0.633201, 0.672241, 0.78778, 0.880345, 0.968518" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0601935, 0.0890167, 0.197802, 0.305266, 0.415683", \
            "0.0629143, 0.0907046, 0.198981, 0.305834, 0.416001", \
            "0.0634046, 0.0915297, 0.199681, 0.306151, 0.416131", \
            "0.0722989, 0.100592, 0.206935, 0.311284, 0.419281", \
            "0.0851978, 0.114188, 0.217323, 0.320049, 0.427845" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          values ( \
            "0.0419174, 0.0403751, 0.0406357, 0.0413472, 0.041771", \
            "0.0381532, 0.0367597, 0.0368932, 0.0375646, 0.0379823", \
            "0.0405686, 0.0388816, 0.0381481, 0.0385066, 0.0388431", \
            "0.0633262, 0.0603789, 0.0568481, 0.056266, 0.0562", \
            "0.121916, 0.116931, 0.109834, 0.107566, 0.106485" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.203766, 0.201841, 0.201223, 0.20149, 0.201635", \
            "0.199251, 0.197314, 0.196509, 0.196719, 0.196851", \
            "0.201154, 0.198837, 0.196975, 0.196918, 0.196999", \
            "0.224064, 0.22067, 0.216477, 0.215556, 0.215233", \
            "0.283446, 0.278439, 0.270553, 0.267871, 0.266517" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ( \
            "0.25893, 0.291283, 0.397013, 0.487686, 0.575784", \
            "0.262205, 0.295032, 0.400935, 0.491454, 0.579426", \
            "0.291991, 0.324633, 0.429627, 0.519713, 0.607586", \
            "0.34204, 0.376675, 0.485182, 0.576529, 0.664909", \
            "0.408479, 0.446275, 0.561069, 0.654721, 0.744261" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0573928, 0.0865717, 0.203428, 0.320234, 0.439647", \
            "0.0595564, 0.0893064, 0.204317, 0.320474, 0.439762", \
            "0.0600657, 0.0892828, 0.204774, 0.320638, 0.439836", \
            "0.0681309, 0.0976434, 0.211565, 0.325946, 0.443475", \
            "0.0823715, 0.112019, 0.225454, 0.337532, 0.453699" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.278835, 0.31364, 0.423656, 0.515018, 0.602645", \
            "0.285459, 0.320349, 0.430688, 0.521987, 0.609545", \
            "0.319232, 0.353442, 0.462931, 0.554204, 0.641792", \
            "0.384496, 0.421401, 0.534931, 0.627387, 0.715225", \
            "0.4989, 0.539159, 0.659257, 0.754122, 0.843217" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0601841, 0.0890104, 0.197816, 0.305273, 0.415683", \
            "0.060798, 0.0910786, 0.199006, 0.305831, 0.416007", \
            "0.061927, 0.0906079, 0.199383, 0.306187, 0.41631", \
            "0.0718504, 0.100982, 0.208114, 0.312444, 0.42061", \
            "0.0863726, 0.117227, 0.22371, 0.325332, 0.43143" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_template) {
          values ( \
            "0.0361519, 0.0345285, 0.0344626, 0.0351482, 0.0356199", \
            "0.0323758, 0.0309603, 0.0307747, 0.0313997, 0.0318476", \
            "0.0365258, 0.034881, 0.0338275, 0.034069, 0.0343806", \
            "0.0629452, 0.0599658, 0.0563765, 0.0556568, 0.0555473", \
            "0.129718, 0.124861, 0.11762, 0.115175, 0.113987" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.214036, 0.21205, 0.211287, 0.211608, 0.211844", \
            "0.210628, 0.208664, 0.207775, 0.208041, 0.20826", \
            "0.2138, 0.211423, 0.209465, 0.209434, 0.209566", \
            "0.239988, 0.236539, 0.232163, 0.231164, 0.230816", \
            "0.30786, 0.302843, 0.29472, 0.291858, 0.290392" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ( \
            "0.226495, 0.258482, 0.363613, 0.453941, 0.541788", \
            "0.241443, 0.27391, 0.379182, 0.469367, 0.55713", \
            "0.29377, 0.325905, 0.430311, 0.520104, 0.607782", \
            "0.368885, 0.402347, 0.508905, 0.599652, 0.68759", \
            "0.458954, 0.495488, 0.606489, 0.697839, 0.785954" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0557685, 0.0849166, 0.201998, 0.318931, 0.4384", \
            "0.0590532, 0.0873166, 0.202933, 0.319197, 0.438539", \
            "0.0583673, 0.0881386, 0.203396, 0.319484, 0.438737", \
            "0.0684617, 0.0969073, 0.209967, 0.324302, 0.441959", \
            "0.0822304, 0.11102, 0.220485, 0.332316, 0.448652" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.236244, 0.270742, 0.380564, 0.472042, 0.560195", \
            "0.251748, 0.286628, 0.396723, 0.488144, 0.576267", \
            "0.312445, 0.346905, 0.456148, 0.547387, 0.635589", \
            "0.414912, 0.451037, 0.562761, 0.654966, 0.742703", \
            "0.569891, 0.609207, 0.725057, 0.817679, 0.905709" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0585359, 0.0873891, 0.197186, 0.305105, 0.42431", \
            "0.0614822, 0.0893402, 0.198343, 0.305646, 0.424659", \
            "0.0607435, 0.0897443, 0.198943, 0.306226, 0.425244", \
            "0.0713496, 0.0994143, 0.206724, 0.311585, 0.42008", \
            "0.0859425, 0.115351, 0.218497, 0.320347, 0.427672" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power (energy_template) {
          values ( \
            "0.0596694, 0.0581901, 0.0584207, 0.0590894, 0.0595137", \
            "0.0590351, 0.0577413, 0.0578886, 0.0585466, 0.058977", \
            "0.065597, 0.0638696, 0.0628232, 0.0630466, 0.0633311", \
            "0.0905534, 0.087271, 0.0830519, 0.0821412, 0.0818988", \
            "0.147247, 0.141816, 0.133697, 0.130879, 0.129463" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.156139, 0.154219, 0.153429, 0.153619, 0.153759", \
            "0.154863, 0.152922, 0.152007, 0.152173, 0.15231", \
            "0.161174, 0.158773, 0.156667, 0.156522, 0.156576", \
            "0.186608, 0.182864, 0.17788, 0.176581, 0.176047", \
            "0.243567, 0.238006, 0.228982, 0.225699, 0.223954" \
          );
        }
      }
    }
  }
}
