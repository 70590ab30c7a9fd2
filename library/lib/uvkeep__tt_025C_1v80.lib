/* uvkeep standard cells, corner tt_025C_1v80: tables from ngspice runs on each cell's
   extracted netlist (uvkeep.char). Internal power: energy drawn from VPWR on the
   output edge less C_load*V^2/2 (the kit's split), so that a rise and a fall sum to
   the internal energy and the load's switching power is left to the tool. */
library ("uvkeep__tt_025C_1v80") {
  technology ("cmos");
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, "pf");
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_voltage : 1.8;
  nom_temperature : 25;
  default_operating_conditions : "tt_025C_1v80";
  operating_conditions ("tt_025C_1v80") {
    process : 1;
    voltage : 1.8;
    temperature : 25;
    tree_type : balanced_tree;
  }
  default_max_transition : 1.5;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  default_inout_pin_cap : 0;
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  voltage_map ("VPWR", 1.8);
  voltage_map ("VGND", 0);
  lu_table_template ("uvk_delay_x1") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.04, 0.1, 0.3, 0.75, 1.5");
    index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06");
  }
  power_lut_template ("uvk_power_x1") {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.04, 0.1, 0.3, 0.75, 1.5");
    index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06");
  }
  lu_table_template ("uvk_delay_x2") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.04, 0.1, 0.3, 0.75, 1.5");
    index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.12");
  }
  power_lut_template ("uvk_power_x2") {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.04, 0.1, 0.3, 0.75, 1.5");
    index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.12");
  }
  cell ("INV_2") {
    area : 5.6304;
    cell_leakage_power : 0.5819286528;
    leakage_power () {
      value : 0.0004147056;
      when : "!A";
    }
    leakage_power () {
      value : 1.1634426;
      when : "A";
    }
    pg_pin ("VPWR") {
      pg_type : primary_power;
      voltage_name : "VPWR";
    }
    pg_pin ("VGND") {
      pg_type : primary_ground;
      voltage_name : "VGND";
    }
    pin ("A") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.0057001389;
      rise_capacitance : 0.0058020556;
      fall_capacitance : 0.0055982222;
      max_transition : 1.5;
    }
    pin ("Y") {
      direction : output;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      function : "!A";
      max_capacitance : 0.12;
      max_transition : 1.5;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("uvk_delay_x2") {
          index_1 ("0.01, 0.04, 0.1, 0.3, 0.75, 1.5");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.12");
          values ("0.0167416, 0.0210184, 0.0310791, 0.0543094, 0.111592, 0.244818", \
                  "0.0264708, 0.03195, 0.0422263, 0.0654813, 0.12296, 0.256335", \
                  "0.0365778, 0.0455075, 0.0620288, 0.0891198, 0.146342, 0.279731", \
                  "0.0529164, 0.0678248, 0.096807, 0.145543, 0.224523, 0.358928", \
                  "0.0729009, 0.0942408, 0.13691, 0.212682, 0.34112, 0.53247", \
                  "0.0944022, 0.121824, 0.177633, 0.278751, 0.45786, 0.734641");
        }
        cell_fall ("uvk_delay_x2") {
          index_1 ("0.01, 0.04, 0.1, 0.3, 0.75, 1.5");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.12");
          values ("0.0157096, 0.0193547, 0.0278928, 0.0476347, 0.0963997, 0.209884", \
                  "0.0242943, 0.0291797, 0.0384438, 0.0584184, 0.107412, 0.221023", \
                  "0.0327793, 0.0407316, 0.0557739, 0.0808379, 0.129979, 0.243682", \
                  "0.043829, 0.0574452, 0.0837202, 0.128321, 0.201884, 0.320049", \
                  "0.0500247, 0.0706343, 0.110813, 0.180445, 0.298375, 0.47704", \
                  "0.0467904, 0.0743143, 0.128846, 0.22446, 0.389266, 0.644441");
        }
        rise_transition ("uvk_delay_x2") {
          index_1 ("0.01, 0.04, 0.1, 0.3, 0.75, 1.5");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.12");
          values ("0.0110414, 0.0169202, 0.031668, 0.066989, 0.155187, 0.36094", \
                  "0.0173855, 0.0211862, 0.0331349, 0.067, 0.155189, 0.36094", \
                  "0.0291623, 0.0354596, 0.0476567, 0.0738024, 0.155295, 0.36094", \
                  "0.0556757, 0.0668083, 0.0878475, 0.122474, 0.186951, 0.365657", \
                  "0.100874, 0.116724, 0.149182, 0.205542, 0.296977, 0.44838", \
                  "0.168944, 0.187978, 0.229326, 0.306577, 0.439216, 0.636256");
        }
        fall_transition ("uvk_delay_x2") {
          index_1 ("0.01, 0.04, 0.1, 0.3, 0.75, 1.5");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.12");
          values ("0.00832117, 0.0125898, 0.0233721, 0.0493095, 0.114189, 0.265594", \
                  "0.0128494, 0.0161241, 0.0247421, 0.0493212, 0.114191, 0.265595", \
                  "0.0223134, 0.0275382, 0.0374636, 0.0565303, 0.114667, 0.265595", \
                  "0.0451284, 0.0539726, 0.0709513, 0.0996312, 0.148936, 0.273203", \
                  "0.0871462, 0.0999493, 0.125164, 0.169379, 0.244721, 0.362567", \
                  "0.151214, 0.167112, 0.200207, 0.259577, 0.363853, 0.526868");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("uvk_power_x2") {
          index_1 ("0.01, 0.04, 0.1, 0.3, 0.75, 1.5");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.12");
          values ("0.019236439, 0.0228589184, 0.0313988212, 0.0511500405, 0.0999179724, 0.2133935435", \
                  "0.0187837672, 0.022188604, 0.0306417621, 0.0505709851, 0.0995993721, 0.2132441431", \
                  "0.0192671925, 0.0224710133, 0.0305996714, 0.0502568881, 0.0992717714, 0.2130407424", \
                  "0.0221689693, 0.0250527485, 0.0326262464, 0.0514889815, 0.0996875691, 0.2130605401", \
                  "0.0301004842, 0.0325187833, 0.0392824613, 0.0569726763, 0.1035539639, 0.215260135", \
                  "0.0443219155, 0.0462705947, 0.0520655127, 0.0682520077, 0.1127501553, 0.2218823264");
        }
        fall_power ("uvk_power_x2") {
          index_1 ("0.01, 0.04, 0.1, 0.3, 0.75, 1.5");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.12");
          values ("-0.0066707064, -0.0095622436, -0.0172803415, -0.0364661324, -0.0849354216, -0.1982775315", \
                  "-0.0077172867, -0.0106501584, -0.0181990948, -0.0370529915, -0.0852410092, -0.198435126", \
                  "-0.0079101912, -0.011034845, -0.0188115561, -0.0376732031, -0.0856498351, -0.198647319", \
                  "-0.0061163774, -0.0098128178, -0.0183376987, -0.0378662191, -0.0861323549, -0.1990272026", \
                  "0.0010505792, -0.0035554534, -0.0137820598, -0.0352942845, -0.0850673264, -0.198764236", \
                  "0.0149130768, 0.0095341764, -0.0024639846, -0.0271855589, -0.0805157824, -0.1964331504");
        }
      }
    }
  }
  cell ("C2_1") {
    area : 13.1376;
    cell_leakage_power : 0.57593865;
    leakage_power () {
      value : 0.5356818;
      when : "!A&!B&!Y";
    }
    leakage_power () {
      value : 0.5358006;
      when : "A&!B&!Y";
    }
    leakage_power () {
      value : 0.5358132;
      when : "!A&B&!Y";
    }
    leakage_power () {
      value : 0.0181809;
      when : "A&B&Y";
    }
    leakage_power () {
      value : 0.7587972;
      when : "!A&B&Y";
    }
    leakage_power () {
      value : 1.0713582;
      when : "A&!B&Y";
    }
    pg_pin ("VPWR") {
      pg_type : primary_power;
      voltage_name : "VPWR";
    }
    pg_pin ("VGND") {
      pg_type : primary_ground;
      voltage_name : "VGND";
    }
    statetable ("A B", "Y") {
      table : "L L : - : L, \
              L H : - : N, \
              H L : - : N, \
              H H : - : H";
    }
    pin ("A") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.0053407972;
      rise_capacitance : 0.0054263389;
      fall_capacitance : 0.0052552556;
      max_transition : 1.5;
    }
    pin ("B") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.0054933889;
      rise_capacitance : 0.0055650556;
      fall_capacitance : 0.0054217222;
      max_transition : 1.5;
    }
    pin ("Y") {
      direction : output;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      internal_node : "Y";
      max_capacitance : 0.06;
      max_transition : 1.5;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("uvk_delay_x1") {
          index_1 ("0.01, 0.04, 0.1, 0.3, 0.75, 1.5");
          index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06");
          values ("0.134664, 0.140842, 0.155021, 0.185674, 0.257015, 0.419787", \
                  "0.143611, 0.149741, 0.163851, 0.194442, 0.265709, 0.428356", \
                  "0.162608, 0.168672, 0.182652, 0.213131, 0.284432, 0.447105", \
                  "0.222941, 0.229088, 0.243207, 0.273997, 0.345682, 0.508973", \
                  "0.303145, 0.309947, 0.32505, 0.356638, 0.42883, 0.592843", \
                  "0.380023, 0.388141, 0.405475, 0.439292, 0.512514, 0.676689");
        }
        cell_fall ("uvk_delay_x1") {
          index_1 ("0.01, 0.04, 0.1, 0.3, 0.75, 1.5");
          index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06");
          values ("0.132195, 0.138955, 0.1543, 0.186925, 0.261432, 0.430173", \
                  "0.140282, 0.147031, 0.162383, 0.195069, 0.269639, 0.438366", \
                  "0.159117, 0.16581, 0.181114, 0.213886, 0.288703, 0.457609", \
                  "0.216675, 0.223632, 0.239525, 0.273492, 0.349348, 0.518896", \
                  "0.291698, 0.299348, 0.316368, 0.351577, 0.429177, 0.600923", \
                  "0.365802, 0.37485, 0.394392, 0.432494, 0.512218, 0.68416");
        }
        rise_transition ("uvk_delay_x1") {
          index_1 ("0.01, 0.04, 0.1, 0.3, 0.75, 1.5");
          index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06");
          values ("0.0425509, 0.048885, 0.0649098, 0.10446, 0.206516, 0.448605", \
                  "0.042349, 0.0486695, 0.0646624, 0.104161, 0.206226, 0.448356", \
                  "0.0423563, 0.0486644, 0.0646212, 0.104038, 0.206008, 0.448107", \
                  "0.0444963, 0.0506997, 0.066357, 0.105135, 0.206287, 0.447988", \
                  "0.0525559, 0.0580401, 0.0721369, 0.108644, 0.207721, 0.448846", \
                  "0.0640425, 0.0694657, 0.0825795, 0.115925, 0.210687, 0.449241");
        }
        fall_transition ("uvk_delay_x1") {
          index_1 ("0.01, 0.04, 0.1, 0.3, 0.75, 1.5");
          index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06");
          values ("0.0448069, 0.0510686, 0.0664548, 0.103048, 0.195992, 0.417986", \
                  "0.0448087, 0.0510715, 0.0664343, 0.103018, 0.195963, 0.417921", \
                  "0.0449453, 0.0512119, 0.0665731, 0.103082, 0.196014, 0.417961", \
                  "0.0480135, 0.0542495, 0.0696847, 0.105636, 0.197177, 0.418163", \
                  "0.056817, 0.0625083, 0.0765955, 0.110989, 0.201167, 0.421374", \
                  "0.0687018, 0.0745279, 0.0881851, 0.120275, 0.206223, 0.422765");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("uvk_power_x1") {
          index_1 ("0.01, 0.04, 0.1, 0.3, 0.75, 1.5");
          index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06");
          values ("0.0158389494, 0.0176113173, 0.0219605857, 0.0320855505, 0.056701862, 0.1134927663", \
                  "0.0152788158, 0.017048431, 0.021402384, 0.0315512813, 0.0561555459, 0.1129548585", \
                  "0.0144798779, 0.01623264, 0.0205549801, 0.03069056, 0.0554165251, 0.1123724884", \
                  "0.0133486079, 0.0150554983, 0.019300392, 0.0293809896, 0.054204149, 0.1113165717", \
                  "0.0135910393, 0.0152531458, 0.0194130248, 0.0293815203, 0.0541442063, 0.1113762064", \
                  "0.0154849227, 0.0171124712, 0.021203847, 0.031063479, 0.05571887, 0.1129506404");
        }
        fall_power ("uvk_power_x1") {
          index_1 ("0.01, 0.04, 0.1, 0.3, 0.75, 1.5");
          index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06");
          values ("0.0283363157, 0.0267255945, 0.0231265473, 0.0134536839, -0.01065581, -0.0672919989", \
                  "0.0281600345, 0.0264672213, 0.0226994625, 0.0131749189, -0.0111702559, -0.0676839482", \
                  "0.0277624045, 0.0260764493, 0.0223012736, 0.0127831171, -0.0112505455, -0.0679707223", \
                  "0.0274289886, 0.0258932048, 0.0220224313, 0.0126133389, -0.0112630918, -0.0676230956", \
                  "0.0289526547, 0.0273866334, 0.0234667187, 0.0140135274, -0.0098296003, -0.0660432673", \
                  "0.0324754746, 0.0308819128, 0.0269162783, 0.0174085473, -0.00645852, -0.062608176");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("uvk_delay_x1") {
          index_1 ("0.01, 0.04, 0.1, 0.3, 0.75, 1.5");
          index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06");
          values ("0.127467, 0.133596, 0.147684, 0.17825, 0.24961, 0.412387", \
                  "0.135751, 0.141854, 0.155895, 0.186385, 0.257616, 0.420194", \
                  "0.15233, 0.158394, 0.172377, 0.202862, 0.274223, 0.43698", \
                  "0.20196, 0.20815, 0.222348, 0.25307, 0.32482, 0.488169", \
                  "0.273774, 0.280563, 0.295726, 0.327525, 0.399824, 0.563526", \
                  "0.344903, 0.352788, 0.369836, 0.403758, 0.47734, 0.641478");
        }
        cell_fall ("uvk_delay_x1") {
          index_1 ("0.01, 0.04, 0.1, 0.3, 0.75, 1.5");
          index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06");
          values ("0.135608, 0.142362, 0.157727, 0.190458, 0.265076, 0.433744", \
                  "0.146398, 0.153155, 0.168543, 0.201335, 0.276044, 0.44475", \
                  "0.16531, 0.17204, 0.187416, 0.220288, 0.295217, 0.464109", \
                  "0.217893, 0.224909, 0.240823, 0.274561, 0.350311, 0.519857", \
                  "0.293146, 0.301047, 0.318663, 0.354752, 0.432876, 0.60375", \
                  "0.372687, 0.38183, 0.401866, 0.441476, 0.523173, 0.695574");
        }
        rise_transition ("uvk_delay_x1") {
          index_1 ("0.01, 0.04, 0.1, 0.3, 0.75, 1.5");
          index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06");
          values ("0.0424383, 0.048758, 0.0647634, 0.104286, 0.206331, 0.448476", \
                  "0.0422919, 0.048601, 0.0645743, 0.104011, 0.20599, 0.448064", \
                  "0.042369, 0.048672, 0.064621, 0.104018, 0.205947, 0.447993", \
                  "0.044335, 0.0504825, 0.0661039, 0.104925, 0.206238, 0.447988", \
                  "0.0508879, 0.056698, 0.0713936, 0.108463, 0.207592, 0.448268", \
                  "0.0609039, 0.0665708, 0.0803779, 0.114999, 0.210672, 0.449003");
        }
        fall_transition ("uvk_delay_x1") {
          index_1 ("0.01, 0.04, 0.1, 0.3, 0.75, 1.5");
          index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06");
          values ("0.044801, 0.0510552, 0.0664158, 0.102983, 0.195924, 0.417925", \
                  "0.0448037, 0.0510576, 0.0664108, 0.102971, 0.19593, 0.417913", \
                  "0.0448812, 0.0511396, 0.0664921, 0.103007, 0.195955, 0.417951", \
                  "0.0478184, 0.0539855, 0.0691215, 0.104892, 0.196742, 0.418096", \
                  "0.05584, 0.0620527, 0.076954, 0.111822, 0.201178, 0.419866", \
                  "0.066508, 0.0729272, 0.0879194, 0.121902, 0.208209, 0.422693");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power ("uvk_power_x1") {
          index_1 ("0.01, 0.04, 0.1, 0.3, 0.75, 1.5");
          index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06");
          values ("0.0133557635, 0.0151208288, 0.0194610609, 0.0295985456, 0.0542830529, 0.1111214299", \
                  "0.0127324443, 0.0144989394, 0.0188435894, 0.0289862275, 0.0536743931, 0.1105172158", \
                  "0.0123308752, 0.0140823692, 0.0184025977, 0.028539622, 0.0532919173, 0.1101841739", \
                  "0.0118059457, 0.0135253138, 0.0177959989, 0.0279046433, 0.0527412649, 0.1098720385", \
                  "0.0121169698, 0.0137964004, 0.0179855953, 0.0279985242, 0.0528041453, 0.1100566111", \
                  "0.0137548416, 0.0154007624, 0.0195269988, 0.0294465838, 0.0541693066, 0.1114469981");
        }
        fall_power ("uvk_power_x1") {
          index_1 ("0.01, 0.04, 0.1, 0.3, 0.75, 1.5");
          index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06");
          values ("0.0293466144, 0.0276320373, 0.0239865561, 0.0144128067, -0.0095795926, -0.0661346506", \
                  "0.0289928663, 0.0277209214, 0.0237811874, 0.0144941688, -0.0099555337, -0.0662874375", \
                  "0.028981056, 0.0276507507, 0.0235916398, 0.0143458611, -0.0094278607, -0.065896571", \
                  "0.0287144468, 0.027193242, 0.0233530655, 0.0139916656, -0.0098003625, -0.0660668302", \
                  "0.0293118613, 0.0277622184, 0.0238727224, 0.014470467, -0.0092830299, -0.0653853923", \
                  "0.0314854108, 0.0299091282, 0.0259755325, 0.016520719, -0.0072511355, -0.0632808193");
        }
      }
    }
  }
  cell ("TAP_1") {
    area : 1.8768;
    cell_leakage_power : 0;
    pg_pin ("VPWR") {
      pg_type : primary_power;
      voltage_name : "VPWR";
    }
    pg_pin ("VGND") {
      pg_type : primary_ground;
      voltage_name : "VGND";
    }
  }
  cell ("FILL_1") {
    area : 1.8768;
    cell_leakage_power : 0;
    pg_pin ("VPWR") {
      pg_type : primary_power;
      voltage_name : "VPWR";
    }
    pg_pin ("VGND") {
      pg_type : primary_ground;
      voltage_name : "VGND";
    }
  }
}
