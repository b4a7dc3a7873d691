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
      capacitance : 0.00581511;
      rise_capacitance : 0.00581511;
      fall_capacitance : 0.00549436;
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
            "0.0570703, 0.0918257, 0.138248, 0.22913, 0.360967, 0.492511", \
            "0.0756752, 0.115777, 0.166429, 0.260874, 0.393506, 0.525341", \
            "0.0856715, 0.130276, 0.183849, 0.281537, 0.416863, 0.548939", \
            "0.0936487, 0.142812, 0.199871, 0.300716, 0.438865, 0.572568", \
            "0.107235, 0.164069, 0.228016, 0.335819, 0.479158, 0.616724", \
            "0.145631, 0.22354, 0.309815, 0.447711, 0.615204, 0.766762", \
            "0.197158, 0.301193, 0.417044, 0.598855, 0.813971, 0.999072" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0442026, 0.0871126, 0.150337, 0.278215, 0.465419, 0.65262", \
            "0.0568261, 0.0979547, 0.159581, 0.283469, 0.467454, 0.653131", \
            "0.0661098, 0.107564, 0.167851, 0.290554, 0.472236, 0.656316", \
            "0.0755211, 0.117825, 0.177068, 0.298426, 0.478697, 0.661186", \
            "0.0908369, 0.137211, 0.197057, 0.316019, 0.494146, 0.674271", \
            "0.139104, 0.200012, 0.271726, 0.395311, 0.567724, 0.742201", \
            "0.214646, 0.298188, 0.38999, 0.539511, 0.726311, 0.901709" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.0587881, 0.0929653, 0.138966, 0.228798, 0.358907, 0.488659", \
            "0.0767785, 0.115711, 0.165541, 0.258612, 0.389458, 0.519489", \
            "0.0864549, 0.129698, 0.182162, 0.278296, 0.411623, 0.541831", \
            "0.0939422, 0.141816, 0.197569, 0.296636, 0.432667, 0.56438", \
            "0.106405, 0.162009, 0.224597, 0.330345, 0.471244, 0.606619", \
            "0.139694, 0.216175, 0.301394, 0.437295, 0.601813, 0.750646", \
            "0.181083, 0.283517, 0.397718, 0.577575, 0.790173, 0.972558" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0391164, 0.079972, 0.13984, 0.260765, 0.43775, 0.614738", \
            "0.0500616, 0.0900143, 0.148507, 0.26573, 0.439609, 0.615293", \
            "0.059805, 0.0991489, 0.156509, 0.272822, 0.444471, 0.61829", \
            "0.0690252, 0.10963, 0.165617, 0.280578, 0.450863, 0.623111", \
            "0.0851098, 0.129483, 0.186277, 0.298034, 0.466426, 0.636329", \
            "0.133067, 0.193804, 0.262959, 0.379825, 0.541489, 0.705684", \
            "0.207648, 0.291885, 0.382851, 0.52847, 0.705974, 0.870668" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          values ( \
            "0.0422449, 0.0440401, 0.0450199, 0.0456961, 0.0460304, 0.0461752", \
            "0.0418302, 0.0427675, 0.0436997, 0.0446669, 0.0453121, 0.0456201", \
            "0.0430274, 0.0431627, 0.0437886, 0.0445301, 0.0451322, 0.0454566", \
            "0.0446214, 0.0441461, 0.0443254, 0.0448, 0.0452234, 0.0454988", \
            "0.0483162, 0.0468963, 0.0461855, 0.0459045, 0.0459108, 0.0459719", \
            "0.0648697, 0.0614925, 0.0584409, 0.05514, 0.0527632, 0.0514647", \
            "0.100587, 0.0952095, 0.0895484, 0.0821206, 0.0754405, 0.0711174" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "-0.0144568, -0.0126452, -0.0115393, -0.0107331, -0.0103258, -0.0101508", \
            "-0.0152331, -0.0141018, -0.0130073, -0.0118603, -0.0111178, -0.0107514", \
            "-0.0141833, -0.0137055, -0.0129535, -0.0120001, -0.0112858, -0.0109037", \
            "-0.0126863, -0.012779, -0.0124419, -0.0117856, -0.0112032, -0.010866", \
            "-0.00914879, -0.0100948, -0.0105395, -0.0106342, -0.0104831, -0.0103419", \
            "0.00742864, 0.00456318, 0.00193681, -0.00102125, -0.00320725, -0.00442508", \
            "0.043222, 0.0386603, 0.0337432, 0.0269637, 0.0206711, 0.016508" \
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
      capacitance : 0.00991868;
      rise_capacitance : 0.00991868;
      fall_capacitance : 0.00958781;
      max_transition : 1.5;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0107174;
      rise_capacitance : 0.0107174;
      fall_capacitance : 0.0103282;
      max_transition : 1.5;
    }
    pin (C) {
      direction : input;
      capacitance : 0.0045499;
      rise_capacitance : 0.0045499;
      fall_capacitance : 0.00432352;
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
            "0.439554, 0.491039, 0.551907, 0.65731, 0.798881, 0.936165", \
            "0.459891, 0.511633, 0.572581, 0.677919, 0.819407, 0.956641", \
            "0.475198, 0.527171, 0.588094, 0.693336, 0.834695, 0.971865", \
            "0.48955, 0.54162, 0.602551, 0.707911, 0.849315, 0.986494", \
            "0.517254, 0.569342, 0.630434, 0.735797, 0.877396, 1.01472", \
            "0.620462, 0.673355, 0.734958, 0.840729, 0.982445, 1.1199", \
            "0.781151, 0.836847, 0.9003, 1.00786, 1.1504, 1.28824" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.091189, 0.136795, 0.197949, 0.319512, 0.502193, 0.689036", \
            "0.0937779, 0.138367, 0.199115, 0.319967, 0.502298, 0.689079", \
            "0.0942985, 0.13951, 0.199853, 0.320218, 0.502489, 0.689077", \
            "0.0951465, 0.139423, 0.199944, 0.320596, 0.502541, 0.689175", \
            "0.0959098, 0.140368, 0.200949, 0.321676, 0.503295, 0.689772", \
            "0.100697, 0.145423, 0.205828, 0.325118, 0.505929, 0.691864", \
            "0.114811, 0.159154, 0.218148, 0.335183, 0.51355, 0.697825" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.450818, 0.505136, 0.568815, 0.677244, 0.819891, 0.956333", \
            "0.469309, 0.523722, 0.587443, 0.695848, 0.838463, 0.974873", \
            "0.483908, 0.538337, 0.602016, 0.710306, 0.852827, 0.989194", \
            "0.49779, 0.552557, 0.61629, 0.724736, 0.867298, 1.00369", \
            "0.526279, 0.581077, 0.644852, 0.753375, 0.896294, 1.0329", \
            "0.634418, 0.690063, 0.754392, 0.863361, 1.00652, 1.14343", \
            "0.811162, 0.869115, 0.935111, 1.04547, 1.1895, 1.32694" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0938637, 0.139723, 0.19874, 0.313042, 0.482825, 0.656649", \
            "0.0957331, 0.14137, 0.2, 0.313704, 0.48303, 0.656753", \
            "0.0969472, 0.141917, 0.200424, 0.314191, 0.483358, 0.656868", \
            "0.0972109, 0.142667, 0.201502, 0.314536, 0.483663, 0.657133", \
            "0.0986703, 0.144377, 0.202308, 0.31582, 0.484876, 0.658102", \
            "0.105129, 0.149689, 0.207833, 0.320665, 0.488553, 0.661279", \
            "0.118147, 0.163743, 0.220712, 0.331194, 0.497098, 0.668381" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          values ( \
            "0.0352043, 0.0342667, 0.034241, 0.034792, 0.0353821, 0.0357137", \
            "0.0331266, 0.0321292, 0.0320376, 0.0325338, 0.0331149, 0.0334513", \
            "0.03212, 0.0310973, 0.0310186, 0.031465, 0.0320132, 0.0323413", \
            "0.0317598, 0.0304994, 0.030295, 0.0306985, 0.0312376, 0.0315711", \
            "0.0316209, 0.0303661, 0.0300061, 0.0301949, 0.0306601, 0.0309908", \
            "0.0379077, 0.0360983, 0.0351431, 0.0347731, 0.0348751, 0.0350731", \
            "0.0608204, 0.0579586, 0.0561123, 0.0545565, 0.0538205, 0.0535963" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.162204, 0.161286, 0.161073, 0.161391, 0.16181, 0.162047", \
            "0.159911, 0.15876, 0.158452, 0.15871, 0.159117, 0.159358", \
            "0.158922, 0.157672, 0.157282, 0.157462, 0.157836, 0.158071", \
            "0.158341, 0.156986, 0.156543, 0.156663, 0.157016, 0.15725", \
            "0.158212, 0.156754, 0.156157, 0.156136, 0.156432, 0.156658", \
            "0.164777, 0.162752, 0.161641, 0.161026, 0.160969, 0.161071", \
            "0.187889, 0.185036, 0.182982, 0.181237, 0.180331, 0.180004" \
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
            "0.357892, 0.411691, 0.475297, 0.583934, 0.727365, 0.865111", \
            "0.372737, 0.426599, 0.49016, 0.598695, 0.742075, 0.879773", \
            "0.380454, 0.43514, 0.499011, 0.607841, 0.751283, 0.889001", \
            "0.388973, 0.44347, 0.507349, 0.616497, 0.76027, 0.898114", \
            "0.404293, 0.459209, 0.523444, 0.633031, 0.777325, 0.915608", \
            "0.452099, 0.509634, 0.576553, 0.689079, 0.835637, 0.974969", \
            "0.517956, 0.577765, 0.648456, 0.766485, 0.917484, 1.0594" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0912212, 0.1384, 0.201069, 0.323458, 0.505113, 0.690574", \
            "0.0937789, 0.139966, 0.202231, 0.324118, 0.505422, 0.69072", \
            "0.0949221, 0.141309, 0.203451, 0.324833, 0.505879, 0.690989", \
            "0.0958064, 0.142258, 0.204352, 0.325794, 0.50666, 0.69143", \
            "0.0972514, 0.143899, 0.206251, 0.32727, 0.508133, 0.692894", \
            "0.102742, 0.152811, 0.215602, 0.3367, 0.515302, 0.698539", \
            "0.114822, 0.166947, 0.232953, 0.354535, 0.531071, 0.712055" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.450818, 0.505136, 0.568815, 0.677244, 0.819891, 0.956333", \
            "0.469309, 0.523722, 0.587443, 0.695848, 0.838463, 0.974873", \
            "0.483908, 0.538337, 0.602016, 0.710306, 0.852827, 0.989194", \
            "0.49779, 0.552557, 0.61629, 0.724736, 0.867298, 1.00369", \
            "0.526279, 0.581077, 0.644852, 0.753375, 0.896294, 1.0329", \
            "0.634418, 0.690063, 0.754392, 0.863361, 1.00652, 1.14343", \
            "0.811162, 0.869115, 0.935111, 1.04547, 1.1895, 1.32694" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0938637, 0.139723, 0.19874, 0.313042, 0.482825, 0.656649", \
            "0.0957331, 0.14137, 0.2, 0.313704, 0.48303, 0.656753", \
            "0.0969472, 0.141917, 0.200424, 0.314191, 0.483358, 0.656868", \
            "0.0972109, 0.142667, 0.201502, 0.314536, 0.483663, 0.657133", \
            "0.0986703, 0.144377, 0.202308, 0.31582, 0.484876, 0.658102", \
            "0.105129, 0.149689, 0.207833, 0.320665, 0.488553, 0.661279", \
            "0.118147, 0.163743, 0.220712, 0.331194, 0.497098, 0.668381" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!B&C";
        rise_power (energy_template) {
          values ( \
            "0.0197407, 0.018949, 0.0190945, 0.0197579, 0.0203147, 0.0205807", \
            "0.0175253, 0.0166688, 0.0167298, 0.017325, 0.0178713, 0.0181435", \
            "0.0165207, 0.0156244, 0.0157505, 0.0163182, 0.0168457, 0.0171167", \
            "0.0164181, 0.0154043, 0.0152668, 0.015788, 0.0163267, 0.0166149", \
            "0.0168107, 0.0156111, 0.015516, 0.0158159, 0.0162953, 0.0165949", \
            "0.0238747, 0.0222188, 0.0214646, 0.021229, 0.0214329, 0.021642", \
            "0.046958, 0.0442112, 0.0425283, 0.0411829, 0.0406306, 0.0404918" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.169468, 0.168318, 0.168006, 0.168305, 0.168798, 0.169113", \
            "0.167216, 0.165933, 0.165546, 0.165788, 0.166266, 0.166582", \
            "0.166102, 0.164738, 0.164266, 0.164418, 0.164856, 0.165162", \
            "0.165509, 0.164025, 0.163484, 0.163547, 0.163944, 0.164241", \
            "0.165312, 0.163697, 0.162987, 0.162867, 0.163172, 0.163446", \
            "0.172048, 0.169845, 0.168558, 0.167713, 0.167536, 0.167614", \
            "0.195089, 0.192028, 0.189787, 0.18777, 0.186637, 0.186198" \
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
            "0.439554, 0.491039, 0.551907, 0.65731, 0.798881, 0.936165", \
            "0.459891, 0.511633, 0.572581, 0.677919, 0.819407, 0.956641", \
            "0.475198, 0.527171, 0.588094, 0.693336, 0.834695, 0.971865", \
            "0.48955, 0.54162, 0.602551, 0.707911, 0.849315, 0.986494", \
            "0.517254, 0.569342, 0.630434, 0.735797, 0.877396, 1.01472", \
            "0.620462, 0.673355, 0.734958, 0.840729, 0.982445, 1.1199", \
            "0.781151, 0.836847, 0.9003, 1.00786, 1.1504, 1.28824" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.091189, 0.136795, 0.197949, 0.319512, 0.502193, 0.689036", \
            "0.0937779, 0.138367, 0.199115, 0.319967, 0.502298, 0.689079", \
            "0.0942985, 0.13951, 0.199853, 0.320218, 0.502489, 0.689077", \
            "0.0951465, 0.139423, 0.199944, 0.320596, 0.502541, 0.689175", \
            "0.0959098, 0.140368, 0.200949, 0.321676, 0.503295, 0.689772", \
            "0.100697, 0.145423, 0.205828, 0.325118, 0.505929, 0.691864", \
            "0.114811, 0.159154, 0.218148, 0.335183, 0.51355, 0.697825" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.405841, 0.465614, 0.535371, 0.652041, 0.801623, 0.941754", \
            "0.419059, 0.4788, 0.548495, 0.665097, 0.81466, 0.954796", \
            "0.426678, 0.486543, 0.55637, 0.673097, 0.822714, 0.962857", \
            "0.432592, 0.492739, 0.563062, 0.680266, 0.83022, 0.970501", \
            "0.445169, 0.505513, 0.576065, 0.693822, 0.844586, 0.985449", \
            "0.488069, 0.54879, 0.621111, 0.74196, 0.895414, 1.03781", \
            "0.561325, 0.622262, 0.695432, 0.820008, 0.977859, 1.12347" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0999201, 0.149576, 0.21214, 0.329703, 0.499151, 0.670584", \
            "0.101301, 0.15087, 0.213301, 0.330342, 0.499502, 0.670748", \
            "0.102439, 0.152056, 0.214101, 0.33109, 0.499895, 0.671059", \
            "0.102001, 0.152967, 0.215006, 0.332243, 0.500808, 0.671658", \
            "0.102735, 0.15384, 0.216665, 0.334285, 0.503059, 0.673672", \
            "0.105386, 0.158641, 0.225127, 0.343777, 0.511723, 0.681498", \
            "0.114798, 0.168353, 0.236643, 0.359522, 0.528699, 0.697717" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "B&!C";
        rise_power (energy_template) {
          values ( \
            "0.050668, 0.0495845, 0.0493876, 0.0498261, 0.0504495, 0.0508467", \
            "0.048728, 0.0475896, 0.0473454, 0.0477426, 0.0483586, 0.0487591", \
            "0.0477194, 0.0465702, 0.0462868, 0.0466117, 0.0471807, 0.047566", \
            "0.0471015, 0.0455945, 0.0453232, 0.045609, 0.0461485, 0.0465272", \
            "0.0464312, 0.0451211, 0.0444962, 0.0445739, 0.045025, 0.0453868", \
            "0.0519406, 0.0499777, 0.0488217, 0.0483173, 0.0483174, 0.0485041", \
            "0.0746828, 0.0717061, 0.0696962, 0.0679302, 0.0670105, 0.0667008" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.15494, 0.154254, 0.15414, 0.154477, 0.154823, 0.154981", \
            "0.152607, 0.151587, 0.151357, 0.151632, 0.151968, 0.152134", \
            "0.151741, 0.150606, 0.150298, 0.150506, 0.150816, 0.15098", \
            "0.151174, 0.149947, 0.149603, 0.149779, 0.150087, 0.150259", \
            "0.151113, 0.149812, 0.149326, 0.149406, 0.149692, 0.149871", \
            "0.157505, 0.155658, 0.154724, 0.154338, 0.154402, 0.154528", \
            "0.180689, 0.178043, 0.176177, 0.174703, 0.174024, 0.17381" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ( \
            "0.413546, 0.465008, 0.525829, 0.631147, 0.772676, 0.909969", \
            "0.421006, 0.472693, 0.533583, 0.638837, 0.780212, 0.917441", \
            "0.429517, 0.480874, 0.541833, 0.647068, 0.788415, 0.925581", \
            "0.437725, 0.489449, 0.550586, 0.655896, 0.797338, 0.934532", \
            "0.455926, 0.507755, 0.568999, 0.674491, 0.81606, 0.95338", \
            "0.526184, 0.579449, 0.641378, 0.747708, 0.889684, 1.02714", \
            "0.634148, 0.690772, 0.755937, 0.865519, 1.00965, 1.14806" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0912136, 0.136797, 0.197939, 0.319513, 0.502204, 0.689036", \
            "0.0936335, 0.138647, 0.199137, 0.319903, 0.5023, 0.689031", \
            "0.0943283, 0.139286, 0.199385, 0.320256, 0.50241, 0.689067", \
            "0.0937751, 0.139543, 0.199812, 0.320634, 0.502668, 0.689204", \
            "0.0951705, 0.140073, 0.200931, 0.321423, 0.503258, 0.689688", \
            "0.101837, 0.145974, 0.206472, 0.325951, 0.506509, 0.692001", \
            "0.114613, 0.161278, 0.221161, 0.339072, 0.516428, 0.699833" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.440413, 0.494643, 0.55822, 0.666531, 0.809133, 0.945585", \
            "0.450004, 0.504362, 0.568035, 0.676353, 0.818916, 0.955336", \
            "0.457509, 0.511756, 0.575401, 0.683905, 0.826715, 0.963229", \
            "0.465498, 0.519788, 0.583562, 0.69222, 0.835152, 0.971711", \
            "0.480672, 0.535105, 0.599043, 0.707876, 0.851106, 0.987879", \
            "0.538181, 0.594328, 0.659073, 0.768707, 0.912227, 1.04916", \
            "0.642808, 0.702154, 0.770048, 0.882892, 1.02867, 1.16669" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0938609, 0.13972, 0.198756, 0.313064, 0.482833, 0.656648", \
            "0.0957571, 0.141241, 0.199853, 0.31376, 0.483107, 0.65677", \
            "0.0942453, 0.139983, 0.199386, 0.313521, 0.483138, 0.656834", \
            "0.095759, 0.14016, 0.199619, 0.314044, 0.483596, 0.65702", \
            "0.0966845, 0.141814, 0.200585, 0.315006, 0.48464, 0.657902", \
            "0.103623, 0.149901, 0.208561, 0.321001, 0.488817, 0.661086", \
            "0.117353, 0.164702, 0.223494, 0.334851, 0.499828, 0.670108" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_template) {
          values ( \
            "0.0315458, 0.0305016, 0.0303311, 0.0307555, 0.0313437, 0.0317248", \
            "0.0286732, 0.0275919, 0.027383, 0.027768, 0.0283417, 0.0287214", \
            "0.0277487, 0.0267253, 0.0264623, 0.02678, 0.0273279, 0.0277045", \
            "0.0273747, 0.026307, 0.0258816, 0.0262089, 0.0267455, 0.0271206", \
            "0.0277019, 0.026592, 0.0261425, 0.0262473, 0.0267085, 0.0270757", \
            "0.0361264, 0.0341047, 0.0331907, 0.0326629, 0.0327051, 0.0328905", \
            "0.06239, 0.0595684, 0.0575537, 0.0559087, 0.0550854, 0.0548225" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.170146, 0.169021, 0.168724, 0.169018, 0.169506, 0.169827", \
            "0.167989, 0.166761, 0.166412, 0.166659, 0.167129, 0.167449", \
            "0.167268, 0.165979, 0.165564, 0.165742, 0.166182, 0.166493", \
            "0.16694, 0.165547, 0.165102, 0.165225, 0.165639, 0.165947", \
            "0.167155, 0.16571, 0.165099, 0.16509, 0.16544, 0.165731", \
            "0.174737, 0.172782, 0.171636, 0.171012, 0.170974, 0.171107", \
            "0.200833, 0.197965, 0.195921, 0.194159, 0.193244, 0.192923" \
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
            "0.397833, 0.44864, 0.508978, 0.613748, 0.754733, 0.891613", \
            "0.412887, 0.463914, 0.524322, 0.629025, 0.769939, 0.906772", \
            "0.422773, 0.473613, 0.534124, 0.638837, 0.779694, 0.916517", \
            "0.431583, 0.482648, 0.543328, 0.648158, 0.789164, 0.926027", \
            "0.449439, 0.500748, 0.561561, 0.666653, 0.807769, 0.944802", \
            "0.515474, 0.568542, 0.630251, 0.736445, 0.878196, 1.0154", \
            "0.616365, 0.673031, 0.738333, 0.848317, 0.992659, 1.131" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0883706, 0.133957, 0.195278, 0.317186, 0.500098, 0.687049", \
            "0.0909939, 0.135429, 0.196304, 0.317743, 0.500269, 0.687147", \
            "0.0911012, 0.136183, 0.197067, 0.318316, 0.500531, 0.687197", \
            "0.0914288, 0.137462, 0.197199, 0.318617, 0.500708, 0.687454", \
            "0.0924259, 0.138356, 0.198663, 0.31956, 0.501623, 0.688017", \
            "0.0993891, 0.144365, 0.205071, 0.324375, 0.505129, 0.690523", \
            "0.113543, 0.160175, 0.220726, 0.338744, 0.516046, 0.699125" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.440413, 0.494643, 0.55822, 0.666531, 0.809133, 0.945585", \
            "0.450004, 0.504362, 0.568035, 0.676353, 0.818916, 0.955336", \
            "0.456778, 0.511358, 0.575095, 0.683415, 0.825933, 0.962311", \
            "0.463573, 0.518171, 0.582059, 0.690502, 0.833131, 0.969536", \
            "0.478168, 0.532881, 0.596892, 0.705505, 0.848389, 0.984994", \
            "0.538181, 0.594328, 0.659073, 0.768707, 0.912227, 1.04916", \
            "0.642808, 0.702154, 0.770048, 0.882892, 1.02867, 1.16669" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0938609, 0.13972, 0.198756, 0.313064, 0.482833, 0.656648", \
            "0.0957571, 0.141241, 0.199853, 0.31376, 0.483107, 0.65677", \
            "0.0966262, 0.141966, 0.200873, 0.31411, 0.483228, 0.656883", \
            "0.0978097, 0.142091, 0.201137, 0.314645, 0.483609, 0.657049", \
            "0.0985859, 0.143531, 0.202065, 0.315584, 0.484643, 0.65782", \
            "0.103623, 0.149901, 0.208561, 0.321001, 0.488817, 0.661086", \
            "0.117353, 0.164702, 0.223494, 0.334851, 0.499828, 0.670108" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "!A&C";
        rise_power (energy_template) {
          values ( \
            "0.0256272, 0.0246397, 0.0245191, 0.0249771, 0.0255528, 0.0259074", \
            "0.0234441, 0.0224295, 0.0222743, 0.0226954, 0.0232603, 0.0236164", \
            "0.0225531, 0.0216135, 0.0214084, 0.0217627, 0.0223023, 0.022656", \
            "0.0221483, 0.0211764, 0.0208022, 0.0211737, 0.0217087, 0.0220638", \
            "0.0223492, 0.0213194, 0.0209467, 0.0211003, 0.0215678, 0.0219204", \
            "0.0303788, 0.0283879, 0.0275521, 0.0270915, 0.0271696, 0.0273584", \
            "0.0563102, 0.0535326, 0.0515717, 0.0499716, 0.0491858, 0.048939" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.173883, 0.1727, 0.172349, 0.172597, 0.173076, 0.173407", \
            "0.171408, 0.170119, 0.169712, 0.169908, 0.170366, 0.170693", \
            "0.170696, 0.169344, 0.168868, 0.168992, 0.169416, 0.169734", \
            "0.170393, 0.168934, 0.168425, 0.168491, 0.168886, 0.169198", \
            "0.17082, 0.169302, 0.168622, 0.168548, 0.168873, 0.169164", \
            "0.179132, 0.177111, 0.175893, 0.175184, 0.175095, 0.175213", \
            "0.205907, 0.202998, 0.20091, 0.19908, 0.198109, 0.197761" \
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
            "0.413546, 0.465008, 0.525829, 0.631147, 0.772676, 0.909969", \
            "0.421006, 0.472693, 0.533583, 0.638837, 0.780212, 0.917441", \
            "0.429517, 0.480874, 0.541833, 0.647068, 0.788415, 0.925581", \
            "0.437725, 0.489449, 0.550586, 0.655896, 0.797338, 0.934532", \
            "0.455926, 0.507755, 0.568999, 0.674491, 0.81606, 0.95338", \
            "0.526184, 0.579449, 0.641378, 0.747708, 0.889684, 1.02714", \
            "0.634148, 0.690772, 0.755937, 0.865519, 1.00965, 1.14806" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0912136, 0.136797, 0.197939, 0.319513, 0.502204, 0.689036", \
            "0.0936335, 0.138647, 0.199137, 0.319903, 0.5023, 0.689031", \
            "0.0943283, 0.139286, 0.199385, 0.320256, 0.50241, 0.689067", \
            "0.0937751, 0.139543, 0.199812, 0.320634, 0.502668, 0.689204", \
            "0.0951705, 0.140073, 0.200931, 0.321423, 0.503258, 0.689688", \
            "0.101837, 0.145974, 0.206472, 0.325951, 0.506509, 0.692001", \
            "0.114613, 0.161278, 0.221161, 0.339072, 0.516428, 0.699833" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.432941, 0.486815, 0.550303, 0.658797, 0.801668, 0.938241", \
            "0.448601, 0.502585, 0.566141, 0.674634, 0.817472, 0.954028", \
            "0.457509, 0.511756, 0.575401, 0.683905, 0.826715, 0.963229", \
            "0.465498, 0.519788, 0.583562, 0.69222, 0.835152, 0.971711", \
            "0.480672, 0.535105, 0.599043, 0.707876, 0.851106, 0.987879", \
            "0.536765, 0.592701, 0.657511, 0.767584, 0.911638, 1.04885", \
            "0.633649, 0.692894, 0.761024, 0.874753, 1.02145, 1.15995" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0916811, 0.137648, 0.19722, 0.312407, 0.482665, 0.656544", \
            "0.0937782, 0.139179, 0.198207, 0.313112, 0.482998, 0.656721", \
            "0.0942453, 0.139983, 0.199386, 0.313521, 0.483138, 0.656834", \
            "0.095759, 0.14016, 0.199619, 0.314044, 0.483596, 0.65702", \
            "0.0966845, 0.141814, 0.200585, 0.315006, 0.48464, 0.657902", \
            "0.102041, 0.148438, 0.207579, 0.320887, 0.489167, 0.661446", \
            "0.116605, 0.164491, 0.223772, 0.336151, 0.501256, 0.671283" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "A&!C";
        rise_power (energy_template) {
          values ( \
            "0.0374644, 0.0363634, 0.036143, 0.0365339, 0.0371345, 0.0375422", \
            "0.0339023, 0.0327544, 0.0324918, 0.0328406, 0.033423, 0.0338265", \
            "0.0329443, 0.0318372, 0.0315162, 0.0317973, 0.0323534, 0.032753", \
            "0.0326011, 0.0314377, 0.030961, 0.0312442, 0.0317823, 0.0321773", \
            "0.0330547, 0.0318645, 0.0313382, 0.0313942, 0.0318492, 0.0322309", \
            "0.0418741, 0.0398215, 0.0388293, 0.0382344, 0.0382405, 0.0384227", \
            "0.0684699, 0.0656043, 0.0635358, 0.0618459, 0.0609849, 0.0607059" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.166408, 0.165341, 0.165099, 0.16544, 0.165937, 0.166248", \
            "0.164571, 0.163404, 0.163112, 0.16341, 0.163893, 0.164205", \
            "0.163839, 0.162614, 0.16226, 0.162491, 0.162947, 0.163253", \
            "0.163487, 0.16216, 0.161779, 0.16196, 0.162392, 0.162695", \
            "0.163489, 0.162117, 0.161575, 0.161631, 0.162008, 0.162298", \
            "0.170341, 0.168452, 0.167378, 0.16684, 0.166852, 0.167", \
            "0.195759, 0.192931, 0.190931, 0.189238, 0.188379, 0.188086" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ( \
            "0.358815, 0.409629, 0.469962, 0.574696, 0.71566, 0.852538", \
            "0.384263, 0.435162, 0.495475, 0.600137, 0.741018, 0.877839", \
            "0.401494, 0.452501, 0.51293, 0.617602, 0.758427, 0.895238", \
            "0.417638, 0.468666, 0.529189, 0.633972, 0.774942, 0.911771", \
            "0.447799, 0.498934, 0.559565, 0.664494, 0.805566, 0.942581", \
            "0.549322, 0.601312, 0.662209, 0.767436, 0.908689, 1.04573", \
            "0.689353, 0.744923, 0.808417, 0.91554, 1.05758, 1.19479" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.088352, 0.133943, 0.195286, 0.317206, 0.500117, 0.687059", \
            "0.0907618, 0.135846, 0.196305, 0.317827, 0.500362, 0.68712", \
            "0.0907619, 0.136405, 0.197397, 0.318388, 0.500612, 0.68723", \
            "0.091917, 0.137001, 0.197681, 0.318672, 0.500939, 0.687518", \
            "0.0927088, 0.13866, 0.198744, 0.319597, 0.50169, 0.688097", \
            "0.0991773, 0.143986, 0.203834, 0.323794, 0.50452, 0.690249", \
            "0.116282, 0.160222, 0.218286, 0.334532, 0.512134, 0.695833" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.372881, 0.426764, 0.490215, 0.598608, 0.742428, 0.882597", \
            "0.397352, 0.451212, 0.51466, 0.623031, 0.765871, 0.906042", \
            "0.414802, 0.468617, 0.532111, 0.640489, 0.783236, 0.923081", \
            "0.43091, 0.484917, 0.548548, 0.657099, 0.800011, 0.939595", \
            "0.462051, 0.516077, 0.579746, 0.688378, 0.831542, 0.970867", \
            "0.56991, 0.624563, 0.688473, 0.797374, 0.940783, 1.07885", \
            "0.73189, 0.789757, 0.855415, 0.965519, 1.10947, 1.24727" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0916816, 0.137654, 0.197253, 0.312466, 0.499724, 0.670965", \
            "0.0936441, 0.139234, 0.198205, 0.313161, 0.500108, 0.671181", \
            "0.0941608, 0.140503, 0.199234, 0.31363, 0.483325, 0.671504", \
            "0.0947422, 0.14135, 0.19952, 0.31446, 0.483855, 0.672024", \
            "0.0968138, 0.142335, 0.200833, 0.315401, 0.484974, 0.673262", \
            "0.102602, 0.14817, 0.206589, 0.320372, 0.488643, 0.677938", \
            "0.119292, 0.16315, 0.220444, 0.330839, 0.496805, 0.688313" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power (energy_template) {
          values ( \
            "0.0488751, 0.0479538, 0.0479117, 0.0483889, 0.0489234, 0.0492433", \
            "0.0484704, 0.047493, 0.0473847, 0.0478077, 0.0483302, 0.0486517", \
            "0.0484435, 0.0473399, 0.0472361, 0.0476201, 0.0481307, 0.0484529", \
            "0.0488542, 0.0476974, 0.0473606, 0.0476773, 0.0481687, 0.0484914", \
            "0.0499844, 0.0486882, 0.0483088, 0.0483726, 0.0487716, 0.0490875", \
            "0.0590575, 0.0569341, 0.0558128, 0.0551247, 0.0550406, 0.0551508", \
            "0.0829701, 0.0796908, 0.0773936, 0.0754139, 0.0743252, 0.0739014" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.123843, 0.122843, 0.122562, 0.122759, 0.123104, 0.123325", \
            "0.123168, 0.121966, 0.121595, 0.121744, 0.12208, 0.122303", \
            "0.123151, 0.121889, 0.12143, 0.121504, 0.121808, 0.122023", \
            "0.123533, 0.12215, 0.121606, 0.121609, 0.121886, 0.122097", \
            "0.124727, 0.123187, 0.122457, 0.122286, 0.122482, 0.122673", \
            "0.133919, 0.131711, 0.130302, 0.129354, 0.129049, 0.129029", \
            "0.158155, 0.154798, 0.152376, 0.150117, 0.14877, 0.148183" \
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
            "0.358815, 0.409629, 0.469962, 0.574696, 0.71566, 0.852538", \
            "0.384263, 0.435162, 0.495475, 0.600137, 0.741018, 0.877839", \
            "0.401494, 0.452501, 0.51293, 0.617602, 0.758427, 0.895238", \
            "0.417638, 0.468666, 0.529189, 0.633972, 0.774942, 0.911771", \
            "0.447799, 0.498934, 0.559565, 0.664494, 0.805566, 0.942581", \
            "0.549322, 0.601312, 0.662209, 0.767436, 0.908689, 1.04573", \
            "0.689353, 0.744923, 0.808417, 0.91554, 1.05758, 1.19479" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.088352, 0.133943, 0.195286, 0.317206, 0.500117, 0.687059", \
            "0.0907618, 0.135846, 0.196305, 0.317827, 0.500362, 0.68712", \
            "0.0907619, 0.136405, 0.197397, 0.318388, 0.500612, 0.68723", \
            "0.091917, 0.137001, 0.197681, 0.318672, 0.500939, 0.687518", \
            "0.0927088, 0.13866, 0.198744, 0.319597, 0.50169, 0.688097", \
            "0.0991773, 0.143986, 0.203834, 0.323794, 0.50452, 0.690249", \
            "0.116282, 0.160222, 0.218286, 0.334532, 0.512134, 0.695833" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.346113, 0.406423, 0.476264, 0.592858, 0.742428, 0.882597", \
            "0.369755, 0.429999, 0.499742, 0.616302, 0.765871, 0.906042", \
            "0.386129, 0.446708, 0.516583, 0.633279, 0.782897, 0.923081", \
            "0.402547, 0.462765, 0.532624, 0.649487, 0.799323, 0.939595", \
            "0.432613, 0.493034, 0.563076, 0.680141, 0.830301, 0.970867", \
            "0.536471, 0.59839, 0.669043, 0.78693, 0.937835, 1.07885", \
            "0.692675, 0.758382, 0.832112, 0.952656, 1.10533, 1.24727" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.101795, 0.151215, 0.213392, 0.330582, 0.499724, 0.670965", \
            "0.103413, 0.152744, 0.214724, 0.331359, 0.500108, 0.671181", \
            "0.104211, 0.153929, 0.215558, 0.332099, 0.50057, 0.671504", \
            "0.105164, 0.154654, 0.216407, 0.333092, 0.501284, 0.672024", \
            "0.106159, 0.156844, 0.21854, 0.334481, 0.502783, 0.673262", \
            "0.116307, 0.165588, 0.226424, 0.34177, 0.508422, 0.677938", \
            "0.13641, 0.185584, 0.245589, 0.357539, 0.521095, 0.688313" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        when : "!A&B";
        rise_power (energy_template) {
          values ( \
            "0.0529317, 0.0519441, 0.0518156, 0.0522455, 0.0528025, 0.0531558", \
            "0.0526698, 0.0516314, 0.0514452, 0.0518296, 0.0523767, 0.0527314", \
            "0.0525215, 0.0515534, 0.0513517, 0.0516601, 0.0521683, 0.052513", \
            "0.052826, 0.0517804, 0.0513413, 0.0516453, 0.0521526, 0.0525023", \
            "0.0536958, 0.0525908, 0.052148, 0.0522154, 0.0526408, 0.0529846", \
            "0.0619029, 0.0600403, 0.0589397, 0.0583217, 0.0582807, 0.0584299", \
            "0.0846816, 0.0815502, 0.0794368, 0.0776051, 0.0766301, 0.0762759" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.124382, 0.123484, 0.123197, 0.123326, 0.123574, 0.123723", \
            "0.12374, 0.122548, 0.122148, 0.122225, 0.122464, 0.122616", \
            "0.123746, 0.122469, 0.121973, 0.121974, 0.122186, 0.122332", \
            "0.124271, 0.122842, 0.12224, 0.122163, 0.122346, 0.122488", \
            "0.125617, 0.124002, 0.123201, 0.122939, 0.123037, 0.123155", \
            "0.135507, 0.133161, 0.131625, 0.130531, 0.130092, 0.129979", \
            "0.160781, 0.157242, 0.154625, 0.152142, 0.150598, 0.149875" \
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
            "0.313629, 0.367442, 0.43095, 0.539427, 0.682816, 0.820597", \
            "0.337603, 0.391556, 0.455047, 0.563436, 0.706786, 0.844522", \
            "0.353588, 0.407721, 0.471314, 0.579991, 0.723408, 0.861194", \
            "0.369107, 0.423413, 0.486922, 0.595635, 0.739231, 0.87706", \
            "0.398123, 0.452271, 0.515814, 0.624716, 0.768463, 0.906542", \
            "0.491155, 0.546648, 0.611253, 0.721155, 0.865641, 1.00394", \
            "0.616938, 0.676847, 0.745072, 0.858469, 1.00496, 1.14405" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0917618, 0.138775, 0.201396, 0.323697, 0.505249, 0.690648", \
            "0.0938409, 0.140583, 0.202714, 0.324359, 0.505556, 0.690788", \
            "0.0958776, 0.141326, 0.203897, 0.325108, 0.505909, 0.691073", \
            "0.0965369, 0.1426, 0.204255, 0.325651, 0.506571, 0.691372", \
            "0.0983908, 0.143791, 0.205848, 0.327021, 0.507576, 0.692213", \
            "0.106554, 0.15252, 0.213985, 0.333503, 0.512189, 0.695709", \
            "0.124649, 0.172594, 0.232978, 0.349361, 0.523716, 0.704355" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.372881, 0.426764, 0.490215, 0.598608, 0.741408, 0.87796", \
            "0.397352, 0.451212, 0.51466, 0.623031, 0.765787, 0.90232", \
            "0.414802, 0.468617, 0.532111, 0.640489, 0.783236, 0.919764", \
            "0.43091, 0.484917, 0.548548, 0.657099, 0.800011, 0.936577", \
            "0.462051, 0.516077, 0.579746, 0.688378, 0.831542, 0.968353", \
            "0.56991, 0.624563, 0.688473, 0.797374, 0.940783, 1.07777", \
            "0.73189, 0.789757, 0.855415, 0.965519, 1.10947, 1.24676" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0916816, 0.137654, 0.197253, 0.312466, 0.482714, 0.656577", \
            "0.0936441, 0.139234, 0.198205, 0.313161, 0.483069, 0.656766", \
            "0.0941608, 0.140503, 0.199234, 0.31363, 0.483325, 0.656969", \
            "0.0947422, 0.14135, 0.19952, 0.31446, 0.483855, 0.657278", \
            "0.0968138, 0.142335, 0.200833, 0.315401, 0.484974, 0.658224", \
            "0.102602, 0.14817, 0.206589, 0.320372, 0.488643, 0.661298", \
            "0.119292, 0.16315, 0.220444, 0.330839, 0.496805, 0.667971" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        when : "A&!B";
        rise_power (energy_template) {
          values ( \
            "0.0448186, 0.0439635, 0.0440079, 0.0445323, 0.0450443, 0.0453307", \
            "0.0442711, 0.0433545, 0.0433242, 0.0437858, 0.0442838, 0.044572", \
            "0.0443656, 0.0431264, 0.0431206, 0.0435801, 0.044093, 0.0443928", \
            "0.0448824, 0.0436144, 0.0433799, 0.0437093, 0.0441848, 0.0444806", \
            "0.0462731, 0.0447857, 0.0444695, 0.0445298, 0.0449024, 0.0451903", \
            "0.0562121, 0.0538279, 0.052686, 0.0519278, 0.0518006, 0.0518718", \
            "0.0812586, 0.0778314, 0.0753503, 0.0732226, 0.0720202, 0.0715268" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.123305, 0.122203, 0.121927, 0.122192, 0.122633, 0.122927", \
            "0.122597, 0.121384, 0.121043, 0.121264, 0.121695, 0.121989", \
            "0.122557, 0.121309, 0.120888, 0.121034, 0.121431, 0.121714", \
            "0.122795, 0.121458, 0.120972, 0.121055, 0.121426, 0.121706", \
            "0.123836, 0.122372, 0.121712, 0.121633, 0.121928, 0.122191", \
            "0.132331, 0.130261, 0.128978, 0.128176, 0.128006, 0.128078", \
            "0.155528, 0.152355, 0.150128, 0.148091, 0.146943, 0.14649" \
          );
        }
      }
    }
  }
}
