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
    index_1 ("0.03, 0.1, 0.15, 0.2, 0.3, 0.7, 1.5");
    index_2 ("0.002, 0.0065, 0.013, 0.026, 0.045, 0.064");
  }
  power_lut_template (energy_template) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.03, 0.1, 0.15, 0.2, 0.3, 0.7, 1.5");
    index_2 ("0.002, 0.0065, 0.013, 0.026, 0.045, 0.064");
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
      capacitance : 0.00623348;
      rise_capacitance : 0.00623348;
      fall_capacitance : 0.00578912;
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
            "0.0398154, 0.0632427, 0.0938473, 0.152573, 0.237448, 0.322026", \
            "0.0566199, 0.0854069, 0.119999, 0.183075, 0.270288, 0.355224", \
            "0.0652547, 0.0981416, 0.135995, 0.202114, 0.292, 0.378793", \
            "0.0728005, 0.109156, 0.150206, 0.219757, 0.312129, 0.400688", \
            "0.0856711, 0.127685, 0.174902, 0.251649, 0.349211, 0.441138", \
            "0.125892, 0.184297, 0.248478, 0.349798, 0.470978, 0.577916", \
            "0.186595, 0.265256, 0.352069, 0.487642, 0.645816, 0.781562" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0294212, 0.0568059, 0.0965523, 0.177464, 0.296875, 0.416394", \
            "0.0427374, 0.0691364, 0.10776, 0.186083, 0.301963, 0.419227", \
            "0.0512819, 0.0792168, 0.117365, 0.194496, 0.30896, 0.424868", \
            "0.0592631, 0.0888937, 0.12772, 0.203434, 0.317221, 0.431969", \
            "0.0716523, 0.106379, 0.147085, 0.223184, 0.334743, 0.448304", \
            "0.115734, 0.161138, 0.213567, 0.299148, 0.412956, 0.523405", \
            "0.181182, 0.24637, 0.316207, 0.425561, 0.558094, 0.677433" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.0397231, 0.062683, 0.0929534, 0.15115, 0.235239, 0.319022", \
            "0.0522066, 0.0803857, 0.114269, 0.176195, 0.262316, 0.346364", \
            "0.0573165, 0.0898595, 0.127037, 0.191756, 0.28026, 0.365929", \
            "0.0612769, 0.0972087, 0.137966, 0.206197, 0.296898, 0.384071", \
            "0.0672556, 0.108881, 0.155712, 0.231417, 0.327379, 0.417472", \
            "0.0807801, 0.137335, 0.200684, 0.301366, 0.42202, 0.527497", \
            "0.087412, 0.164945, 0.249331, 0.382288, 0.539618, 0.674769" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0254356, 0.0515143, 0.0891612, 0.165443, 0.277897, 0.390465", \
            "0.0378552, 0.0632014, 0.0991641, 0.173177, 0.282411, 0.393051", \
            "0.0469924, 0.0731261, 0.109063, 0.18109, 0.289031, 0.398182", \
            "0.0535206, 0.0832213, 0.119157, 0.190128, 0.29667, 0.404857", \
            "0.0669714, 0.10041, 0.139132, 0.210042, 0.313871, 0.420357", \
            "0.108846, 0.155314, 0.20592, 0.288805, 0.39494, 0.497361", \
            "0.177284, 0.241242, 0.310058, 0.41618, 0.543914, 0.657389" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          values ( \
            "0.0515535, 0.0537809, 0.0553494, 0.056597, 0.0572687, 0.0575715", \
            "0.0541392, 0.054005, 0.0546323, 0.0554997, 0.0563262, 0.0567999", \
            "0.0579733, 0.0565778, 0.0561539, 0.0563973, 0.0566757, 0.0569748", \
            "0.0622173, 0.0599812, 0.058612, 0.0579644, 0.057764, 0.0577206", \
            "0.0709364, 0.0677803, 0.0649917, 0.0624824, 0.0610066, 0.0602855", \
            "0.109177, 0.102921, 0.0972343, 0.0894453, 0.0828896, 0.0788066", \
            "0.187951, 0.179636, 0.170226, 0.156598, 0.142892, 0.133188" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "-0.0202245, -0.0179351, -0.0163576, -0.0150994, -0.014408, -0.0140991", \
            "-0.0180975, -0.0177519, -0.0169952, -0.0159399, -0.0151312, -0.0146937", \
            "-0.0146318, -0.0153378, -0.015435, -0.0150789, -0.0146322, -0.0143465", \
            "-0.0107436, -0.0122327, -0.0130868, -0.0135416, -0.0136021, -0.013564", \
            "-0.00226529, -0.00489852, -0.0070437, -0.00907571, -0.0103383, -0.0109632", \
            "0.0346176, 0.0295063, 0.0241651, 0.0172444, 0.0112611, 0.00750409", \
            "0.111638, 0.104202, 0.0958483, 0.0833641, 0.0706218, 0.0614909" \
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
      capacitance : 0.010544;
      rise_capacitance : 0.010544;
      fall_capacitance : 0.0100575;
      max_transition : 1.5;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0113499;
      rise_capacitance : 0.0113499;
      fall_capacitance : 0.0108505;
      max_transition : 1.5;
    }
    pin (C) {
      direction : input;
      capacitance : 0.004877;
      rise_capacitance : 0.004877;
      fall_capacitance : 0.00455552;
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
            "0.279649, 0.311998, 0.35056, 0.417805, 0.508511, 0.596611", \
            "0.298168, 0.330802, 0.369569, 0.436761, 0.527286, 0.615271", \
            "0.310638, 0.343277, 0.381937, 0.449223, 0.539871, 0.627887", \
            "0.322113, 0.355092, 0.39418, 0.461468, 0.5522, 0.640297", \
            "0.34635, 0.379443, 0.418488, 0.485671, 0.576309, 0.664457", \
            "0.42579, 0.459948, 0.499146, 0.566892, 0.657702, 0.745855", \
            "0.535538, 0.572144, 0.613774, 0.683487, 0.77532, 0.863968" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0574448, 0.0865352, 0.125694, 0.203418, 0.320241, 0.439643", \
            "0.0587832, 0.0888018, 0.127537, 0.20412, 0.320568, 0.439707", \
            "0.0607173, 0.0895079, 0.12793, 0.204887, 0.32106, 0.440012", \
            "0.0607196, 0.0901932, 0.128624, 0.205375, 0.321281, 0.440186", \
            "0.0630726, 0.0906202, 0.129258, 0.206025, 0.321927, 0.440881", \
            "0.068495, 0.0964996, 0.135165, 0.210589, 0.32536, 0.44341", \
            "0.0803259, 0.109979, 0.147325, 0.221058, 0.33361, 0.450386" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.289152, 0.323975, 0.364774, 0.434116, 0.525518, 0.613144", \
            "0.30714, 0.342289, 0.383301, 0.452636, 0.543933, 0.631472", \
            "0.320748, 0.355973, 0.397053, 0.466605, 0.558135, 0.645738", \
            "0.334908, 0.370511, 0.411761, 0.481246, 0.572828, 0.660516", \
            "0.364192, 0.399873, 0.441007, 0.510437, 0.602038, 0.689787", \
            "0.468351, 0.504844, 0.546837, 0.617076, 0.709089, 0.797055", \
            "0.63972, 0.679362, 0.723584, 0.796029, 0.88884, 0.976992" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0601894, 0.0890132, 0.125957, 0.197801, 0.305266, 0.415682", \
            "0.0627681, 0.0909579, 0.127751, 0.199084, 0.305868, 0.416034", \
            "0.0630296, 0.0918587, 0.128387, 0.199988, 0.306528, 0.416484", \
            "0.0647982, 0.0927007, 0.129424, 0.200274, 0.307174, 0.416909", \
            "0.0653742, 0.0941523, 0.130783, 0.201952, 0.307946, 0.417801", \
            "0.0725042, 0.101796, 0.137317, 0.207782, 0.312417, 0.421222", \
            "0.0872755, 0.116178, 0.152314, 0.219547, 0.321325, 0.428234" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          values ( \
            "0.0418444, 0.0402908, 0.0400059, 0.0405302, 0.0412404, 0.0416657", \
            "0.0386481, 0.0369919, 0.0367584, 0.0372332, 0.0379242, 0.038353", \
            "0.0380164, 0.0364744, 0.0358138, 0.0360674, 0.0367872, 0.0372334", \
            "0.0383901, 0.0366422, 0.0362464, 0.0362297, 0.0367283, 0.0371619", \
            "0.0412376, 0.0391049, 0.0382679, 0.0380672, 0.0384087, 0.038717", \
            "0.0624147, 0.0591273, 0.057153, 0.0555127, 0.0548617, 0.0547573", \
            "0.11701, 0.112171, 0.108656, 0.105096, 0.10288, 0.101805" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.20357, 0.201631, 0.20096, 0.201, 0.20127, 0.201419", \
            "0.199487, 0.197481, 0.196639, 0.196484, 0.196675, 0.196812", \
            "0.198725, 0.19655, 0.195564, 0.195304, 0.195441, 0.195572", \
            "0.198967, 0.19673, 0.195604, 0.195171, 0.195238, 0.195351", \
            "0.201823, 0.199329, 0.197938, 0.197189, 0.197054, 0.197097", \
            "0.223864, 0.220352, 0.217895, 0.215894, 0.214889, 0.21452", \
            "0.281643, 0.276457, 0.272415, 0.268328, 0.265555, 0.264154" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!B&C";
        sdf_cond : "B == 1'b0 && C == 1'b1";
        cell_rise (delay_template) {
          values ( \
            "0.230289, 0.263939, 0.30414, 0.373381, 0.465196, 0.553534", \
            "0.23958, 0.273895, 0.314305, 0.38385, 0.475698, 0.563979", \
            "0.245422, 0.280006, 0.320893, 0.3905, 0.482673, 0.571188", \
            "0.251679, 0.286498, 0.327171, 0.397023, 0.489295, 0.577912", \
            "0.261612, 0.296704, 0.338073, 0.4086, 0.501302, 0.590189", \
            "0.288605, 0.325896, 0.369424, 0.44248, 0.537412, 0.627514", \
            "0.314896, 0.354117, 0.400238, 0.477941, 0.576919, 0.669452" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0574677, 0.0875636, 0.127625, 0.205762, 0.321859, 0.440402", \
            "0.0607633, 0.0898082, 0.129477, 0.206932, 0.322569, 0.440782", \
            "0.0612599, 0.0914018, 0.130584, 0.208084, 0.323315, 0.441534", \
            "0.0623823, 0.0920949, 0.132025, 0.209068, 0.324069, 0.442126", \
            "0.0638086, 0.093882, 0.134432, 0.211023, 0.325657, 0.44356", \
            "0.0701886, 0.102621, 0.14321, 0.220458, 0.333818, 0.450211", \
            "0.0820919, 0.115476, 0.158784, 0.237133, 0.349579, 0.464155" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.289152, 0.323975, 0.364774, 0.434116, 0.525518, 0.613144", \
            "0.30714, 0.342289, 0.383301, 0.452636, 0.543933, 0.631472", \
            "0.320748, 0.355973, 0.397053, 0.466605, 0.558135, 0.645738", \
            "0.334908, 0.370511, 0.411761, 0.481246, 0.572828, 0.660516", \
            "0.364192, 0.399873, 0.441007, 0.510437, 0.602038, 0.689787", \
            "0.468351, 0.504844, 0.546837, 0.617076, 0.709089, 0.797055", \
            "0.63972, 0.679362, 0.723584, 0.796029, 0.88884, 0.976992" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0601894, 0.0890132, 0.125957, 0.197801, 0.305266, 0.415682", \
            "0.0627681, 0.0909579, 0.127751, 0.199084, 0.305868, 0.416034", \
            "0.0630296, 0.0918587, 0.128387, 0.199988, 0.306528, 0.416484", \
            "0.0647982, 0.0927007, 0.129424, 0.200274, 0.307174, 0.416909", \
            "0.0653742, 0.0941523, 0.130783, 0.201952, 0.307946, 0.417801", \
            "0.0725042, 0.101796, 0.137317, 0.207782, 0.312417, 0.421222", \
            "0.0872755, 0.116178, 0.152314, 0.219547, 0.321325, 0.428234" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!B&C";
        rise_power (energy_template) {
          values ( \
            "0.0227429, 0.021365, 0.0213068, 0.0220216, 0.0227433, 0.0231191", \
            "0.0197282, 0.0179369, 0.0180465, 0.0187505, 0.0194638, 0.0198482", \
            "0.0195777, 0.0182219, 0.0178628, 0.0182596, 0.0190593, 0.0194832", \
            "0.0208506, 0.0188073, 0.0188951, 0.0189973, 0.0194699, 0.0198639", \
            "0.0242353, 0.0217346, 0.0214146, 0.0212437, 0.021699, 0.0220006", \
            "0.0460681, 0.0430145, 0.0409122, 0.0395428, 0.03908, 0.0390491", \
            "0.100722, 0.0958837, 0.0923375, 0.0887814, 0.0868598, 0.0859068" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.21266, 0.210569, 0.209752, 0.209693, 0.209992, 0.210203", \
            "0.208449, 0.206266, 0.205287, 0.205029, 0.205243, 0.205434", \
            "0.207489, 0.205207, 0.204071, 0.203661, 0.203776, 0.203941", \
            "0.207844, 0.205422, 0.204125, 0.203507, 0.203531, 0.203663", \
            "0.210798, 0.208036, 0.206452, 0.205457, 0.205224, 0.205263", \
            "0.233177, 0.229391, 0.226693, 0.224342, 0.223061, 0.222567", \
            "0.289616, 0.284195, 0.27996, 0.275573, 0.272494, 0.270904" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "B&!C";
        sdf_cond : "B == 1'b1 && C == 1'b0";
        cell_rise (delay_template) {
          values ( \
            "0.279649, 0.311998, 0.35056, 0.417805, 0.508511, 0.596611", \
            "0.298168, 0.330802, 0.369569, 0.436761, 0.527286, 0.615271", \
            "0.310638, 0.343277, 0.381937, 0.449223, 0.539871, 0.627887", \
            "0.322113, 0.355092, 0.39418, 0.461468, 0.5522, 0.640297", \
            "0.34635, 0.379443, 0.418488, 0.485671, 0.576309, 0.664457", \
            "0.42579, 0.459948, 0.499146, 0.566892, 0.657702, 0.745855", \
            "0.535538, 0.572144, 0.613774, 0.683487, 0.77532, 0.863968" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0574448, 0.0865352, 0.125694, 0.203418, 0.320241, 0.439643", \
            "0.0587832, 0.0888018, 0.127537, 0.20412, 0.320568, 0.439707", \
            "0.0607173, 0.0895079, 0.12793, 0.204887, 0.32106, 0.440012", \
            "0.0607196, 0.0901932, 0.128624, 0.205375, 0.321281, 0.440186", \
            "0.0630726, 0.0906202, 0.129258, 0.206025, 0.321927, 0.440881", \
            "0.068495, 0.0964996, 0.135165, 0.210589, 0.32536, 0.44341", \
            "0.0803259, 0.109979, 0.147325, 0.221058, 0.33361, 0.450386" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.259881, 0.297673, 0.341987, 0.416334, 0.512003, 0.601878", \
            "0.271637, 0.309556, 0.354022, 0.42846, 0.524175, 0.614043", \
            "0.278278, 0.316576, 0.361173, 0.436036, 0.532106, 0.622141", \
            "0.285134, 0.323218, 0.368021, 0.443239, 0.53964, 0.629999", \
            "0.297666, 0.336326, 0.381541, 0.457278, 0.554178, 0.644851", \
            "0.344573, 0.382872, 0.428788, 0.507111, 0.606758, 0.699151", \
            "0.420942, 0.461451, 0.509098, 0.590686, 0.69473, 0.790019" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0626918, 0.093971, 0.133334, 0.207568, 0.315027, 0.424034", \
            "0.0636831, 0.0964569, 0.135243, 0.209002, 0.315916, 0.424551", \
            "0.0652915, 0.0963061, 0.136581, 0.210192, 0.317144, 0.425444", \
            "0.0648378, 0.0970273, 0.137725, 0.211446, 0.318027, 0.426458", \
            "0.0655173, 0.0985281, 0.139697, 0.213615, 0.320009, 0.428123", \
            "0.0711169, 0.103818, 0.146024, 0.222613, 0.329378, 0.436649", \
            "0.084699, 0.117897, 0.160794, 0.239367, 0.346984, 0.45322" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "B&!C";
        rise_power (energy_template) {
          values ( \
            "0.060946, 0.0592165, 0.058705, 0.0590388, 0.0597374, 0.0602122", \
            "0.057568, 0.056047, 0.0554703, 0.0557159, 0.0563846, 0.0568579", \
            "0.0564552, 0.0547269, 0.0537648, 0.0538751, 0.0545151, 0.0549837", \
            "0.0559295, 0.0544771, 0.0535977, 0.0534621, 0.0539866, 0.0544599", \
            "0.0582399, 0.0564753, 0.0551213, 0.0548906, 0.0551185, 0.0554333", \
            "0.0787613, 0.0752402, 0.0733939, 0.0714825, 0.0706433, 0.0704654", \
            "0.133297, 0.128459, 0.124974, 0.121411, 0.1189, 0.117704" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.19448, 0.192694, 0.192167, 0.192307, 0.192548, 0.192635", \
            "0.190525, 0.188695, 0.187991, 0.187939, 0.188107, 0.188189", \
            "0.18996, 0.187892, 0.187058, 0.186948, 0.187105, 0.187204", \
            "0.190089, 0.188038, 0.187083, 0.186835, 0.186944, 0.187038", \
            "0.192848, 0.190623, 0.189424, 0.188922, 0.188884, 0.18893", \
            "0.214551, 0.211313, 0.209097, 0.207446, 0.206716, 0.206474", \
            "0.27367, 0.26872, 0.26487, 0.261082, 0.258616, 0.257404" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ( \
            "0.260052, 0.292398, 0.330936, 0.398121, 0.488787, 0.576886", \
            "0.267439, 0.299908, 0.338562, 0.405731, 0.496189, 0.584194", \
            "0.274282, 0.307239, 0.345917, 0.413081, 0.503563, 0.591631", \
            "0.281922, 0.314691, 0.35327, 0.420624, 0.511242, 0.599307", \
            "0.296813, 0.329975, 0.368731, 0.436066, 0.526681, 0.614736", \
            "0.345924, 0.380778, 0.420799, 0.489421, 0.580797, 0.669126", \
            "0.409553, 0.447392, 0.490595, 0.562585, 0.656669, 0.746573" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0574309, 0.0865319, 0.125688, 0.203413, 0.320235, 0.439631", \
            "0.0589377, 0.0885882, 0.127486, 0.204191, 0.320613, 0.439686", \
            "0.0608318, 0.0892596, 0.128106, 0.204577, 0.320896, 0.440064", \
            "0.0606481, 0.0897848, 0.128672, 0.205222, 0.32119, 0.440182", \
            "0.0615459, 0.0904596, 0.129447, 0.206072, 0.321874, 0.440745", \
            "0.0699378, 0.0983839, 0.136104, 0.211619, 0.326245, 0.443964", \
            "0.0821908, 0.112606, 0.150556, 0.225855, 0.338388, 0.454735" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.280751, 0.31556, 0.356311, 0.425576, 0.516937, 0.604564", \
            "0.291934, 0.326424, 0.367267, 0.436659, 0.528145, 0.615821", \
            "0.300073, 0.335112, 0.375727, 0.445281, 0.536932, 0.624655", \
            "0.308085, 0.342864, 0.383982, 0.453703, 0.545451, 0.633286", \
            "0.324409, 0.359308, 0.40054, 0.470421, 0.562307, 0.650231", \
            "0.388867, 0.425884, 0.468753, 0.539957, 0.632517, 0.720628", \
            "0.498583, 0.53927, 0.58508, 0.660558, 0.756237, 0.845854" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0601367, 0.0889838, 0.125963, 0.197809, 0.305261, 0.415677", \
            "0.0610317, 0.0896374, 0.12636, 0.198481, 0.305718, 0.416", \
            "0.0617647, 0.0897526, 0.127018, 0.199086, 0.306341, 0.416349", \
            "0.0618602, 0.0908506, 0.128053, 0.200017, 0.306617, 0.416808", \
            "0.0628508, 0.09265, 0.129654, 0.20134, 0.307727, 0.417473", \
            "0.0729805, 0.102105, 0.138791, 0.208632, 0.313085, 0.421665", \
            "0.0861805, 0.117801, 0.156319, 0.225641, 0.327518, 0.433367" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_template) {
          values ( \
            "0.03587, 0.03424, 0.0338013, 0.034161, 0.0348441, 0.035316", \
            "0.0322894, 0.0308035, 0.0304285, 0.030657, 0.0312505, 0.0316955", \
            "0.0325598, 0.0306573, 0.0301755, 0.030165, 0.0307896, 0.0312344", \
            "0.033188, 0.031267, 0.030937, 0.0306581, 0.0311033, 0.0315679", \
            "0.0366288, 0.0345712, 0.0340122, 0.0334243, 0.0337033, 0.0340007", \
            "0.0616838, 0.0582239, 0.0560948, 0.0544498, 0.0537522, 0.0536341", \
            "0.123952, 0.119097, 0.115033, 0.111722, 0.10939, 0.108224" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.213773, 0.211775, 0.211023, 0.210994, 0.211313, 0.21155", \
            "0.210736, 0.208668, 0.207785, 0.207589, 0.207832, 0.208051", \
            "0.210409, 0.208229, 0.207177, 0.206897, 0.20708, 0.20728", \
            "0.211007, 0.208774, 0.207613, 0.207158, 0.207268, 0.207448", \
            "0.21441, 0.211877, 0.210396, 0.209617, 0.209499, 0.20959", \
            "0.239594, 0.235954, 0.233527, 0.231411, 0.230337, 0.229953", \
            "0.305028, 0.299972, 0.295875, 0.29165, 0.288728, 0.287236" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A&C";
        sdf_cond : "A == 1'b0 && C == 1'b1";
        cell_rise (delay_template) {
          values ( \
            "0.253343, 0.285332, 0.323605, 0.390484, 0.48083, 0.568676", \
            "0.26425, 0.296562, 0.334937, 0.401824, 0.492029, 0.57977", \
            "0.271205, 0.30386, 0.342383, 0.409247, 0.499557, 0.587363", \
            "0.27871, 0.311215, 0.349551, 0.416666, 0.506993, 0.594861", \
            "0.292586, 0.325508, 0.364152, 0.431337, 0.521676, 0.609596", \
            "0.338532, 0.373126, 0.413103, 0.481769, 0.573084, 0.661313", \
            "0.398054, 0.436208, 0.479704, 0.552255, 0.64673, 0.736663" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0557924, 0.0848655, 0.124056, 0.201989, 0.318914, 0.438399", \
            "0.0576082, 0.0871273, 0.125848, 0.202895, 0.319387, 0.438626", \
            "0.0591597, 0.0878963, 0.126335, 0.203481, 0.319838, 0.439007", \
            "0.058555, 0.0879643, 0.127477, 0.203895, 0.320087, 0.439186", \
            "0.0601658, 0.0889636, 0.128543, 0.204818, 0.320809, 0.439729", \
            "0.0694462, 0.0971971, 0.135958, 0.211236, 0.325622, 0.443252", \
            "0.0820812, 0.112575, 0.151071, 0.226729, 0.338761, 0.454451" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.280751, 0.31556, 0.356311, 0.425576, 0.516937, 0.604564", \
            "0.291117, 0.32586, 0.366861, 0.43621, 0.527525, 0.615084", \
            "0.29844, 0.333736, 0.374486, 0.443983, 0.535439, 0.623034", \
            "0.306354, 0.341506, 0.38277, 0.452421, 0.543951, 0.631658", \
            "0.323573, 0.358844, 0.400174, 0.469943, 0.561572, 0.649344", \
            "0.388867, 0.425884, 0.468753, 0.539957, 0.632517, 0.720628", \
            "0.498583, 0.53927, 0.58508, 0.660558, 0.756237, 0.845854" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0601367, 0.0889838, 0.125963, 0.197809, 0.305261, 0.415677", \
            "0.0625232, 0.0912644, 0.127571, 0.199125, 0.305886, 0.416038", \
            "0.0638421, 0.0917606, 0.128306, 0.199616, 0.3065, 0.416325", \
            "0.0632148, 0.0922922, 0.129318, 0.2007, 0.306854, 0.416814", \
            "0.0642129, 0.0940164, 0.13083, 0.201949, 0.307858, 0.417423", \
            "0.0729805, 0.102105, 0.138791, 0.208632, 0.313085, 0.421665", \
            "0.0861805, 0.117801, 0.156319, 0.225641, 0.327518, 0.433367" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "!A&C";
        rise_power (energy_template) {
          values ( \
            "0.0291768, 0.0276498, 0.0273029, 0.0277468, 0.0284534, 0.0289167", \
            "0.0261244, 0.0247169, 0.0244486, 0.0247622, 0.0253794, 0.0258165", \
            "0.0262575, 0.0244803, 0.0241067, 0.0241996, 0.0248547, 0.0252963", \
            "0.0268362, 0.0250019, 0.0247871, 0.0245952, 0.0250717, 0.0255358", \
            "0.0300586, 0.0280412, 0.027628, 0.0271345, 0.0274581, 0.027762", \
            "0.0547817, 0.051286, 0.0492349, 0.047653, 0.0470072, 0.0469107", \
            "0.116984, 0.112235, 0.108145, 0.104854, 0.102564, 0.101417" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.218213, 0.21611, 0.215255, 0.215122, 0.215391, 0.215615", \
            "0.214999, 0.212826, 0.211839, 0.211539, 0.211728, 0.211932", \
            "0.214757, 0.212458, 0.211298, 0.210906, 0.21103, 0.211211", \
            "0.215635, 0.213285, 0.212015, 0.21144, 0.211484, 0.211641", \
            "0.219444, 0.216801, 0.21521, 0.214301, 0.214104, 0.214164", \
            "0.245851, 0.242112, 0.239592, 0.23735, 0.236176, 0.235741", \
            "0.311603, 0.30651, 0.30237, 0.29807, 0.295074, 0.293535" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "A&!C";
        sdf_cond : "A == 1'b1 && C == 1'b0";
        cell_rise (delay_template) {
          values ( \
            "0.260052, 0.292398, 0.330936, 0.398121, 0.488787, 0.576886", \
            "0.267439, 0.299908, 0.338562, 0.405731, 0.496189, 0.584194", \
            "0.274282, 0.307239, 0.345917, 0.413081, 0.503563, 0.591631", \
            "0.281922, 0.314691, 0.35327, 0.420624, 0.511242, 0.599307", \
            "0.296813, 0.329975, 0.368731, 0.436066, 0.526681, 0.614736", \
            "0.345924, 0.380778, 0.420799, 0.489421, 0.580797, 0.669126", \
            "0.409553, 0.447392, 0.490595, 0.562585, 0.656669, 0.746573" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0574309, 0.0865319, 0.125688, 0.203413, 0.320235, 0.439631", \
            "0.0589377, 0.0885882, 0.127486, 0.204191, 0.320613, 0.439686", \
            "0.0608318, 0.0892596, 0.128106, 0.204577, 0.320896, 0.440064", \
            "0.0606481, 0.0897848, 0.128672, 0.205222, 0.32119, 0.440182", \
            "0.0615459, 0.0904596, 0.129447, 0.206072, 0.321874, 0.440745", \
            "0.0699378, 0.0983839, 0.136104, 0.211619, 0.326245, 0.443964", \
            "0.0821908, 0.112606, 0.150556, 0.225855, 0.338388, 0.454735" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.277569, 0.312082, 0.352682, 0.421995, 0.513523, 0.601253", \
            "0.291934, 0.326424, 0.367267, 0.436659, 0.528145, 0.615821", \
            "0.300073, 0.335112, 0.375727, 0.445281, 0.536932, 0.624655", \
            "0.308085, 0.342864, 0.383982, 0.453703, 0.545451, 0.633286", \
            "0.324409, 0.359308, 0.40054, 0.470421, 0.562307, 0.650231", \
            "0.384256, 0.421303, 0.464086, 0.535541, 0.628523, 0.716921", \
            "0.489237, 0.529947, 0.575949, 0.652041, 0.748531, 0.838628" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0584552, 0.0873864, 0.12463, 0.197158, 0.305067, 0.415604", \
            "0.0610317, 0.0896374, 0.12636, 0.198481, 0.305718, 0.416", \
            "0.0617647, 0.0897526, 0.127018, 0.199086, 0.306341, 0.416349", \
            "0.0618602, 0.0908506, 0.128053, 0.200017, 0.306617, 0.416808", \
            "0.0628508, 0.09265, 0.129654, 0.20134, 0.307727, 0.417473", \
            "0.0712559, 0.101138, 0.137888, 0.208751, 0.313361, 0.422098", \
            "0.0862951, 0.117828, 0.156168, 0.226739, 0.329233, 0.434616" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "A&!C";
        rise_power (energy_template) {
          values ( \
            "0.0425631, 0.0408301, 0.0402998, 0.0405752, 0.0412348, 0.0417153", \
            "0.0384543, 0.0368902, 0.0364083, 0.0365517, 0.0371215, 0.0375744", \
            "0.038862, 0.0368344, 0.0362443, 0.0361303, 0.0367245, 0.0371724", \
            "0.0395397, 0.0375321, 0.0370868, 0.036721, 0.0371349, 0.0376001", \
            "0.0431991, 0.0411012, 0.0403964, 0.0397141, 0.0399486, 0.0402393", \
            "0.0685859, 0.0651618, 0.0629546, 0.0612467, 0.0604972, 0.0603575", \
            "0.130919, 0.12596, 0.12192, 0.11859, 0.116216, 0.115031" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.209333, 0.207439, 0.206791, 0.206865, 0.207234, 0.207485", \
            "0.206472, 0.204511, 0.20373, 0.203639, 0.203935, 0.20417", \
            "0.206061, 0.204001, 0.203056, 0.202889, 0.20313, 0.203348", \
            "0.20638, 0.204263, 0.20321, 0.202876, 0.203052, 0.203255", \
            "0.209376, 0.206952, 0.205582, 0.204932, 0.204893, 0.205016", \
            "0.233337, 0.229795, 0.227461, 0.225472, 0.224499, 0.224165", \
            "0.298453, 0.293434, 0.289381, 0.28523, 0.282383, 0.280936" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ( \
            "0.230191, 0.262171, 0.30044, 0.367297, 0.457627, 0.545473", \
            "0.252056, 0.284605, 0.322869, 0.389804, 0.47998, 0.567766", \
            "0.266174, 0.298875, 0.337451, 0.404264, 0.494548, 0.582309", \
            "0.279869, 0.312255, 0.350489, 0.417496, 0.507801, 0.59567", \
            "0.304189, 0.336407, 0.374779, 0.441787, 0.532039, 0.619878", \
            "0.375244, 0.408671, 0.447995, 0.51534, 0.60579, 0.693735", \
            "0.461289, 0.498285, 0.539824, 0.609581, 0.701363, 0.789707" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0558353, 0.0848846, 0.124095, 0.202004, 0.318929, 0.438403", \
            "0.058554, 0.0868573, 0.126073, 0.202881, 0.319462, 0.438568", \
            "0.0590473, 0.0878569, 0.126881, 0.203591, 0.319884, 0.438994", \
            "0.0596485, 0.0879917, 0.127549, 0.204006, 0.320148, 0.439244", \
            "0.0603021, 0.0898974, 0.128644, 0.204985, 0.320769, 0.439678", \
            "0.0684659, 0.0967148, 0.134611, 0.209509, 0.324158, 0.442369", \
            "0.0838071, 0.110816, 0.148214, 0.221729, 0.33324, 0.449418" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.240328, 0.274833, 0.315403, 0.38465, 0.476132, 0.56425", \
            "0.263981, 0.298765, 0.339355, 0.408665, 0.500102, 0.587776", \
            "0.280188, 0.31521, 0.355793, 0.425195, 0.516741, 0.604441", \
            "0.29549, 0.330289, 0.371123, 0.440721, 0.532398, 0.620245", \
            "0.325351, 0.359969, 0.400884, 0.470412, 0.562109, 0.649986", \
            "0.423637, 0.460149, 0.501485, 0.57153, 0.663423, 0.751393", \
            "0.573966, 0.613715, 0.657967, 0.730536, 0.823672, 0.911851" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0584972, 0.0873848, 0.124704, 0.197192, 0.305101, 0.42431", \
            "0.060207, 0.0888555, 0.126758, 0.198424, 0.305764, 0.415979", \
            "0.0619282, 0.0902706, 0.127654, 0.199226, 0.30652, 0.41652", \
            "0.0624331, 0.091324, 0.128513, 0.199716, 0.30707, 0.416961", \
            "0.0635789, 0.0928203, 0.129685, 0.201347, 0.30781, 0.417612", \
            "0.0724172, 0.100059, 0.137095, 0.206966, 0.312356, 0.421126", \
            "0.0875829, 0.117666, 0.153136, 0.220622, 0.32245, 0.428816" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power (energy_template) {
          values ( \
            "0.0597493, 0.0582581, 0.0579925, 0.0584736, 0.0591448, 0.0595721", \
            "0.0595719, 0.0577225, 0.0575199, 0.0579442, 0.0585837, 0.0590132", \
            "0.0605263, 0.0589564, 0.0583418, 0.0583922, 0.0590593, 0.0594994", \
            "0.062211, 0.0600244, 0.0597595, 0.0595144, 0.0598839, 0.0602915", \
            "0.066349, 0.0639217, 0.063219, 0.0625794, 0.062787, 0.0630349", \
            "0.0896365, 0.0859417, 0.0834752, 0.0815039, 0.0805586, 0.0802982", \
            "0.143034, 0.137023, 0.133001, 0.129167, 0.126365, 0.124947" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.155985, 0.154069, 0.153363, 0.153288, 0.153485, 0.153631", \
            "0.155214, 0.153162, 0.152268, 0.152007, 0.152131, 0.152256", \
            "0.156343, 0.15399, 0.152893, 0.152476, 0.152523, 0.152632", \
            "0.157852, 0.155488, 0.154208, 0.153588, 0.153538, 0.153612", \
            "0.162421, 0.159717, 0.158055, 0.157032, 0.156703, 0.156668", \
            "0.187003, 0.182953, 0.180104, 0.17755, 0.176083, 0.175457", \
            "0.242804, 0.237026, 0.232402, 0.227551, 0.224097, 0.222248" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A&B";
        sdf_cond : "A == 1'b0 && B == 1'b1";
        cell_rise (delay_template) {
          values ( \
            "0.230191, 0.262171, 0.30044, 0.367297, 0.457627, 0.545473", \
            "0.252056, 0.284605, 0.322869, 0.389804, 0.47998, 0.567766", \
            "0.266174, 0.298875, 0.337451, 0.404264, 0.494548, 0.582309", \
            "0.279869, 0.312255, 0.350489, 0.417496, 0.507801, 0.59567", \
            "0.304189, 0.336407, 0.374779, 0.441787, 0.532039, 0.619878", \
            "0.375244, 0.408671, 0.447995, 0.51534, 0.60579, 0.693735", \
            "0.461289, 0.498285, 0.539824, 0.609581, 0.701363, 0.789707" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0558353, 0.0848846, 0.124095, 0.202004, 0.318929, 0.438403", \
            "0.058554, 0.0868573, 0.126073, 0.202881, 0.319462, 0.438568", \
            "0.0590473, 0.0878569, 0.126881, 0.203591, 0.319884, 0.438994", \
            "0.0596485, 0.0879917, 0.127549, 0.204006, 0.320148, 0.439244", \
            "0.0603021, 0.0898974, 0.128644, 0.204985, 0.320769, 0.439678", \
            "0.0684659, 0.0967148, 0.134611, 0.209509, 0.324158, 0.442369", \
            "0.0838071, 0.110816, 0.148214, 0.221729, 0.33324, 0.449418" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.221689, 0.259962, 0.304388, 0.378704, 0.474357, 0.56425", \
            "0.244388, 0.283034, 0.327492, 0.401985, 0.497683, 0.587589", \
            "0.260074, 0.298888, 0.343671, 0.418188, 0.514051, 0.604022", \
            "0.275776, 0.314337, 0.358714, 0.433452, 0.529472, 0.619607", \
            "0.304555, 0.343179, 0.3878, 0.462668, 0.558796, 0.649043", \
            "0.399841, 0.440464, 0.486341, 0.562294, 0.659271, 0.749917", \
            "0.545218, 0.590031, 0.639429, 0.719228, 0.818671, 0.910295" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0639967, 0.0951825, 0.134275, 0.208228, 0.315441, 0.42431", \
            "0.0668474, 0.0968544, 0.13653, 0.209693, 0.316261, 0.424845", \
            "0.0681493, 0.0983755, 0.137616, 0.210665, 0.317281, 0.425617", \
            "0.0685499, 0.0995937, 0.138645, 0.211578, 0.318077, 0.426168", \
            "0.0700213, 0.101642, 0.140756, 0.213562, 0.319414, 0.427323", \
            "0.0804693, 0.111909, 0.150409, 0.221731, 0.325945, 0.432542", \
            "0.101628, 0.133307, 0.171224, 0.239932, 0.340804, 0.444371" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        when : "!A&B";
        rise_power (energy_template) {
          values ( \
            "0.0645128, 0.062984, 0.0626288, 0.0630441, 0.0637293, 0.06419", \
            "0.0641685, 0.0624628, 0.0622756, 0.0626237, 0.0632386, 0.0636739", \
            "0.065129, 0.063401, 0.062964, 0.0629877, 0.0636132, 0.0640475", \
            "0.0663912, 0.0643833, 0.0640742, 0.0637727, 0.0641945, 0.0646441", \
            "0.0699436, 0.0679562, 0.0671978, 0.0665783, 0.0668123, 0.067099", \
            "0.0915843, 0.0883053, 0.0859845, 0.084193, 0.0833925, 0.0832217", \
            "0.143528, 0.137551, 0.134058, 0.13044, 0.127815, 0.126527" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.156872, 0.154946, 0.15422, 0.154083, 0.154177, 0.154241", \
            "0.156145, 0.154009, 0.153072, 0.152743, 0.152771, 0.152819", \
            "0.15739, 0.15498, 0.153838, 0.153339, 0.153282, 0.15331", \
            "0.159204, 0.15673, 0.155359, 0.154637, 0.154475, 0.154463", \
            "0.164145, 0.161331, 0.159564, 0.158408, 0.157942, 0.157806", \
            "0.190018, 0.185741, 0.182694, 0.179911, 0.17824, 0.177474", \
            "0.247382, 0.241387, 0.236459, 0.231252, 0.227484, 0.225419" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "A&!B";
        sdf_cond : "A == 1'b1 && B == 1'b0";
        cell_rise (delay_template) {
          values ( \
            "0.203185, 0.236795, 0.27692, 0.346043, 0.437817, 0.526172", \
            "0.224239, 0.257856, 0.298061, 0.367333, 0.459154, 0.547463", \
            "0.237602, 0.271396, 0.311869, 0.381083, 0.473037, 0.561435", \
            "0.250285, 0.284401, 0.32458, 0.393891, 0.485751, 0.574213", \
            "0.272765, 0.306951, 0.347224, 0.416671, 0.508693, 0.597157", \
            "0.337274, 0.373189, 0.41457, 0.485108, 0.577755, 0.666439", \
            "0.413283, 0.453084, 0.497934, 0.571929, 0.667065, 0.756892" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0576605, 0.0877316, 0.127767, 0.205912, 0.321931, 0.440444", \
            "0.0600273, 0.0894967, 0.129389, 0.207093, 0.322625, 0.440819", \
            "0.0612427, 0.0907717, 0.130742, 0.208108, 0.323195, 0.441281", \
            "0.0619215, 0.0918043, 0.131891, 0.208524, 0.323664, 0.441718", \
            "0.0640054, 0.0926958, 0.132913, 0.210095, 0.324624, 0.442465", \
            "0.0738132, 0.102793, 0.141814, 0.216776, 0.329935, 0.446206", \
            "0.0895119, 0.120143, 0.15815, 0.232683, 0.342472, 0.456422" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.240328, 0.274833, 0.315403, 0.38465, 0.476132, 0.563844", \
            "0.263981, 0.298765, 0.339355, 0.408665, 0.500102, 0.587776", \
            "0.280188, 0.31521, 0.355793, 0.425195, 0.516741, 0.604441", \
            "0.29549, 0.330289, 0.371123, 0.440721, 0.532398, 0.620245", \
            "0.325351, 0.359969, 0.400884, 0.470412, 0.562109, 0.649986", \
            "0.423637, 0.460149, 0.501485, 0.57153, 0.663423, 0.751393", \
            "0.573966, 0.613715, 0.657967, 0.730536, 0.823672, 0.911851" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0584972, 0.0873848, 0.124704, 0.197192, 0.305101, 0.415632", \
            "0.060207, 0.0888555, 0.126758, 0.198424, 0.305764, 0.415979", \
            "0.0619282, 0.0902706, 0.127654, 0.199226, 0.30652, 0.41652", \
            "0.0624331, 0.091324, 0.128513, 0.199716, 0.30707, 0.416961", \
            "0.0635789, 0.0928203, 0.129685, 0.201347, 0.30781, 0.417612", \
            "0.0724172, 0.100059, 0.137095, 0.206966, 0.312356, 0.421126", \
            "0.0875829, 0.117666, 0.153136, 0.220622, 0.32245, 0.428816" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        when : "A&!B";
        rise_power (energy_template) {
          values ( \
            "0.0549857, 0.0535321, 0.0533563, 0.053903, 0.0545602, 0.0549543", \
            "0.0549754, 0.0529823, 0.0527641, 0.0532647, 0.0539288, 0.0543525", \
            "0.0559237, 0.0545118, 0.0537195, 0.0537967, 0.0545054, 0.0549513", \
            "0.0580307, 0.0556655, 0.0554448, 0.0552561, 0.0555732, 0.0559389", \
            "0.0627544, 0.0598872, 0.0592403, 0.0585804, 0.0587617, 0.0589708", \
            "0.0876887, 0.0835782, 0.0809658, 0.0788148, 0.0777248, 0.0773747", \
            "0.142541, 0.136494, 0.131943, 0.127894, 0.124915, 0.123366" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.155099, 0.153192, 0.152506, 0.152493, 0.152793, 0.15302", \
            "0.154283, 0.152316, 0.151463, 0.151271, 0.151492, 0.151693", \
            "0.155296, 0.153, 0.151948, 0.151613, 0.151765, 0.151954", \
            "0.156499, 0.154246, 0.153058, 0.15254, 0.152602, 0.15276", \
            "0.160697, 0.158102, 0.156546, 0.155656, 0.155465, 0.15553", \
            "0.183989, 0.180166, 0.177514, 0.17519, 0.173926, 0.17344", \
            "0.238227, 0.232665, 0.228346, 0.22385, 0.22071, 0.219078" \
          );
        }
      }
    }
  }
}
