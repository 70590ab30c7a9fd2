/* uvkeep standard cells, corner ss_100C_1v60: tables from ngspice runs on each cell's
   extracted netlist (uvkeep.char). Internal power: energy drawn from VPWR on the
   output edge less C_load*V^2/2 (the kit's split), so that a rise and a fall sum to
   the internal energy and the load's switching power is left to the tool. */
library ("uvkeep__ss_100C_1v60") {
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
  nom_voltage : 1.6;
  nom_temperature : 100;
  default_operating_conditions : "ss_100C_1v60";
  operating_conditions ("ss_100C_1v60") {
    process : 1;
    voltage : 1.6;
    temperature : 100;
    tree_type : balanced_tree;
  }
  default_max_transition : 1.5;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  default_inout_pin_cap : 0;
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  voltage_map ("VPWR", 1.6);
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
    cell_leakage_power : 2.913202584;
    leakage_power () {
      value : 0.010485168;
      when : "!A";
    }
    leakage_power () {
      value : 5.81592;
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
      capacitance : 0.0059112062;
      rise_capacitance : 0.00601815;
      fall_capacitance : 0.0058042625;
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
          values ("0.0226586, 0.0280867, 0.0408217, 0.0703766, 0.143495, 0.313713", \
                  "0.0339473, 0.039497, 0.0522562, 0.0820391, 0.155388, 0.325736", \
                  "0.0476661, 0.0574396, 0.0754998, 0.106424, 0.179814, 0.350283", \
                  "0.066541, 0.0847963, 0.119088, 0.174618, 0.262586, 0.432809", \
                  "0.0785596, 0.10692, 0.162333, 0.255835, 0.405149, 0.619929", \
                  "0.0774359, 0.115622, 0.191695, 0.324724, 0.54564, 0.866087");
        }
        cell_fall ("uvk_delay_x2") {
          index_1 ("0.01, 0.04, 0.1, 0.3, 0.75, 1.5");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.12");
          values ("0.0240773, 0.0295733, 0.0424812, 0.0724289, 0.146523, 0.319018", \
                  "0.0350679, 0.0406549, 0.0538768, 0.0842902, 0.158733, 0.331402", \
                  "0.0522071, 0.0611736, 0.0782288, 0.109211, 0.183952, 0.356874", \
                  "0.0847198, 0.100991, 0.132129, 0.184151, 0.269488, 0.442379", \
                  "0.128037, 0.154051, 0.204381, 0.289624, 0.429371, 0.636879", \
                  "0.177546, 0.213859, 0.284801, 0.406579, 0.609177, 0.911296");
        }
        rise_transition ("uvk_delay_x2") {
          index_1 ("0.01, 0.04, 0.1, 0.3, 0.75, 1.5");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.12");
          values ("0.0156458, 0.0231875, 0.0420545, 0.0872563, 0.200142, 0.463532", \
                  "0.0191713, 0.0250549, 0.0422616, 0.0872618, 0.200149, 0.46353", \
                  "0.0337007, 0.0403628, 0.0532434, 0.0903072, 0.20015, 0.46353", \
                  "0.0665278, 0.0784144, 0.100385, 0.137537, 0.220623, 0.463809", \
                  "0.116823, 0.136926, 0.17481, 0.235519, 0.333279, 0.524178", \
                  "0.182763, 0.210588, 0.265476, 0.357164, 0.500325, 0.71273");
        }
        fall_transition ("uvk_delay_x2") {
          index_1 ("0.01, 0.04, 0.1, 0.3, 0.75, 1.5");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.12");
          values ("0.0139953, 0.0206075, 0.0372492, 0.0773062, 0.1775, 0.411344", \
                  "0.0155874, 0.0212592, 0.0372753, 0.0773067, 0.177504, 0.411343", \
                  "0.0266405, 0.0325323, 0.0445351, 0.0787286, 0.177504, 0.411343", \
                  "0.0533318, 0.0636121, 0.0831003, 0.116528, 0.191636, 0.411344", \
                  "0.0982725, 0.114656, 0.145794, 0.198036, 0.285941, 0.45634", \
                  "0.160214, 0.183158, 0.227259, 0.30166, 0.425084, 0.61634");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("uvk_power_x2") {
          index_1 ("0.01, 0.04, 0.1, 0.3, 0.75, 1.5");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.12");
          values ("0.0165340653, 0.0193497421, 0.0259998163, 0.0415156455, 0.0799940175, 0.169630272", \
                  "0.0159764133, 0.0187441484, 0.0254857366, 0.0411954849, 0.0798375367, 0.1695582712", \
                  "0.0159523025, 0.0185841459, 0.0251707191, 0.0408578833, 0.0796125752, 0.1694430696", \
                  "0.0168892558, 0.0193380539, 0.0256010893, 0.040896438, 0.07942089, 0.1692638644", \
                  "0.0198831641, 0.0220972422, 0.0279471576, 0.0426273063, 0.0803783183, 0.1696350527", \
                  "0.0255194646, 0.0274626627, 0.0328128981, 0.0467434468, 0.0834432588, 0.1715342332");
        }
        fall_power ("uvk_power_x2") {
          index_1 ("0.01, 0.04, 0.1, 0.3, 0.75, 1.5");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.12");
          values ("-0.0049631935, -0.007258504, -0.0133916296, -0.028583265, -0.0668958848, -0.1564611653", \
                  "-0.0058990348, -0.0081575028, -0.0140870558, -0.0290000145, -0.0671116479, -0.1565757603", \
                  "-0.0062740574, -0.0086610766, -0.0146884062, -0.0295087739, -0.06741303, -0.1567257024", \
                  "-0.0058587506, -0.0084741211, -0.0148596434, -0.0300007306, -0.0679270005, -0.1570564088", \
                  "-0.0034251804, -0.0064061349, -0.0133794652, -0.0292297044, -0.0678074942, -0.1572086306", \
                  "0.0018125353, -0.0016031072, -0.0093931207, -0.0263652239, -0.0661232825, -0.1564425469");
        }
      }
    }
  }
  cell ("C2_1") {
    area : 13.1376;
    cell_leakage_power : 3.2255992;
    leakage_power () {
      value : 2.840064;
      when : "!A&!B&!Y";
    }
    leakage_power () {
      value : 2.841312;
      when : "A&!B&!Y";
    }
    leakage_power () {
      value : 2.840208;
      when : "!A&B&!Y";
    }
    leakage_power () {
      value : 0.6127312;
      when : "A&B&Y";
    }
    leakage_power () {
      value : 4.546544;
      when : "!A&B&Y";
    }
    leakage_power () {
      value : 5.672736;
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
      capacitance : 0.0052657375;
      rise_capacitance : 0.0053575625;
      fall_capacitance : 0.0051739125;
      max_transition : 1.5;
    }
    pin ("B") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.0056033687;
      rise_capacitance : 0.0056772;
      fall_capacitance : 0.0055295375;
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
          values ("0.234663, 0.243371, 0.263023, 0.304276, 0.397173, 0.606082", \
                  "0.243827, 0.25252, 0.272158, 0.313409, 0.406267, 0.615053", \
                  "0.263707, 0.272337, 0.291866, 0.333019, 0.425818, 0.634458", \
                  "0.338124, 0.346641, 0.365978, 0.406982, 0.499974, 0.708984", \
                  "0.490116, 0.499271, 0.51966, 0.561899, 0.656037, 0.86578", \
                  "0.668326, 0.678911, 0.70172, 0.746705, 0.842485, 1.05344");
        }
        cell_fall ("uvk_delay_x1") {
          index_1 ("0.01, 0.04, 0.1, 0.3, 0.75, 1.5");
          index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06");
          values ("0.201282, 0.211714, 0.235723, 0.287636, 0.407932, 0.682242", \
                  "0.210121, 0.220564, 0.244618, 0.296624, 0.416998, 0.691276", \
                  "0.229076, 0.239472, 0.263487, 0.315587, 0.436216, 0.710626", \
                  "0.293863, 0.304293, 0.328427, 0.38092, 0.502379, 0.777659", \
                  "0.383825, 0.394908, 0.42033, 0.474886, 0.599219, 0.876675", \
                  "0.460965, 0.473038, 0.500149, 0.556845, 0.682384, 0.961339");
        }
        rise_transition ("uvk_delay_x1") {
          index_1 ("0.01, 0.04, 0.1, 0.3, 0.75, 1.5");
          index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06");
          values ("0.0631064, 0.0712259, 0.091489, 0.140939, 0.269149, 0.576362", \
                  "0.0629181, 0.0710247, 0.0912547, 0.140656, 0.268897, 0.576089", \
                  "0.0627692, 0.0708726, 0.091074, 0.1404, 0.268549, 0.575742", \
                  "0.0630294, 0.0711369, 0.0913042, 0.14046, 0.268321, 0.575304", \
                  "0.0703554, 0.077909, 0.0969746, 0.144422, 0.270346, 0.575688", \
                  "0.0850041, 0.0919191, 0.109152, 0.15294, 0.274341, 0.57758");
        }
        fall_transition ("uvk_delay_x1") {
          index_1 ("0.01, 0.04, 0.1, 0.3, 0.75, 1.5");
          index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06");
          values ("0.0734151, 0.0835227, 0.108567, 0.168755, 0.322394, 0.687717", \
                  "0.0734041, 0.0835056, 0.108536, 0.168708, 0.322361, 0.687645", \
                  "0.0734837, 0.0835891, 0.108602, 0.168738, 0.322371, 0.687685", \
                  "0.0753514, 0.0852431, 0.109862, 0.169419, 0.322554, 0.687721", \
                  "0.0828463, 0.0927306, 0.117137, 0.175951, 0.327882, 0.69011", \
                  "0.0952093, 0.104485, 0.127569, 0.183847, 0.331877, 0.693989");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("uvk_power_x1") {
          index_1 ("0.01, 0.04, 0.1, 0.3, 0.75, 1.5");
          index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06");
          values ("0.013276025, 0.0146714288, 0.0180998513, 0.0260896729, 0.0455552201, 0.0904436659", \
                  "0.012914269, 0.0143005982, 0.017721887, 0.0257551872, 0.0454812986, 0.0903843639", \
                  "0.0123627736, 0.0137561252, 0.0171892019, 0.0252186405, 0.0447544368, 0.0896948084", \
                  "0.0114471857, 0.0128155449, 0.016202788, 0.0241936515, 0.0437806088, 0.0888248372", \
                  "0.0110665465, 0.0124090872, 0.0157491535, 0.0236855485, 0.0432848507, 0.0884648745", \
                  "0.0116148493, 0.0129320919, 0.0162253733, 0.0241012686, 0.0436484595, 0.0888633618");
        }
        fall_power ("uvk_power_x1") {
          index_1 ("0.01, 0.04, 0.1, 0.3, 0.75, 1.5");
          index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06");
          values ("0.0232335939, 0.0220002008, 0.0189860682, 0.0115523196, -0.0074997785, -0.0522036211", \
                  "0.0231221722, 0.0218703504, 0.0188732558, 0.0114468425, -0.0076646018, -0.0523527042", \
                  "0.0228606715, 0.0216842104, 0.0186185766, 0.0112090901, -0.0076840164, -0.0525768234", \
                  "0.0224665222, 0.0212596854, 0.0182129981, 0.0107964654, -0.008045748, -0.052600323", \
                  "0.0226660942, 0.02143974, 0.0183604148, 0.0109218107, -0.0078706197, -0.0522708086", \
                  "0.0237926277, 0.0225489937, 0.0194379891, 0.0119592255, -0.0068538433, -0.0511975567");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("uvk_delay_x1") {
          index_1 ("0.01, 0.04, 0.1, 0.3, 0.75, 1.5");
          index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06");
          values ("0.220653, 0.229291, 0.248801, 0.289838, 0.382579, 0.591447", \
                  "0.229938, 0.238563, 0.258032, 0.298987, 0.391526, 0.600069", \
                  "0.249529, 0.258122, 0.277559, 0.318518, 0.411105, 0.61959", \
                  "0.316434, 0.324988, 0.344383, 0.385405, 0.478322, 0.687251", \
                  "0.448191, 0.457337, 0.477761, 0.520085, 0.613971, 0.823669", \
                  "0.614417, 0.624651, 0.647068, 0.692005, 0.788063, 0.998539");
        }
        cell_fall ("uvk_delay_x1") {
          index_1 ("0.01, 0.04, 0.1, 0.3, 0.75, 1.5");
          index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06");
          values ("0.205276, 0.215681, 0.239643, 0.291525, 0.411834, 0.686141", \
                  "0.216832, 0.227253, 0.251263, 0.303227, 0.423618, 0.697925", \
                  "0.236674, 0.247074, 0.271087, 0.323163, 0.443785, 0.718219", \
                  "0.295092, 0.305554, 0.329738, 0.38225, 0.503641, 0.778798", \
                  "0.382964, 0.394377, 0.420343, 0.475325, 0.598996, 0.875437", \
                  "0.464313, 0.477036, 0.505508, 0.564115, 0.691266, 0.969252");
        }
        rise_transition ("uvk_delay_x1") {
          index_1 ("0.01, 0.04, 0.1, 0.3, 0.75, 1.5");
          index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06");
          values ("0.062995, 0.0711206, 0.0913904, 0.140829, 0.269001, 0.576221", \
                  "0.0627533, 0.070855, 0.0910695, 0.140413, 0.268516, 0.575608", \
                  "0.0627157, 0.0708238, 0.09102, 0.140305, 0.268329, 0.575364", \
                  "0.0631771, 0.0712496, 0.0913791, 0.14049, 0.268305, 0.575239", \
                  "0.0692217, 0.0770637, 0.0965202, 0.144087, 0.269965, 0.575531", \
                  "0.079907, 0.0874956, 0.106161, 0.151764, 0.274063, 0.576663");
        }
        fall_transition ("uvk_delay_x1") {
          index_1 ("0.01, 0.04, 0.1, 0.3, 0.75, 1.5");
          index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06");
          values ("0.0734194, 0.0835293, 0.108573, 0.168746, 0.322362, 0.687661", \
                  "0.0734234, 0.0835246, 0.108551, 0.168723, 0.322358, 0.687636", \
                  "0.0734736, 0.0835763, 0.108599, 0.168736, 0.322382, 0.687685", \
                  "0.0750796, 0.0849954, 0.109658, 0.169306, 0.322522, 0.687714", \
                  "0.0838122, 0.0937477, 0.118032, 0.176058, 0.326239, 0.688723", \
                  "0.0961606, 0.106094, 0.130133, 0.186815, 0.333048, 0.691577");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power ("uvk_power_x1") {
          index_1 ("0.01, 0.04, 0.1, 0.3, 0.75, 1.5");
          index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06");
          values ("0.0112812049, 0.0126799187, 0.0161101926, 0.0240974639, 0.0435527083, 0.0884417797", \
                  "0.01084517, 0.0122352166, 0.0156546139, 0.02363878, 0.0431164277, 0.088008852", \
                  "0.0104920149, 0.0118791883, 0.0152959987, 0.0232912242, 0.0427937253, 0.0877159201", \
                  "0.01007378, 0.0114448869, 0.014836273, 0.0228252032, 0.0423938993, 0.0874290632", \
                  "0.009907046, 0.0112563744, 0.0146084085, 0.0225648769, 0.0421693477, 0.087332293", \
                  "0.0103251867, 0.0116525022, 0.0149623562, 0.0228654793, 0.0424437871, 0.087660248");
        }
        fall_power ("uvk_power_x1") {
          index_1 ("0.01, 0.04, 0.1, 0.3, 0.75, 1.5");
          index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06");
          values ("0.0243371576, 0.0230859296, 0.020078361, 0.0126353433, -0.0064169605, -0.0511162485", \
                  "0.0243003918, 0.0230957915, 0.0201213992, 0.0126098356, -0.0064968638, -0.0511705985", \
                  "0.0242653856, 0.023040297, 0.0200151048, 0.0125955344, -0.0063366669, -0.0509105953", \
                  "0.0240478915, 0.0228480968, 0.0198146857, 0.01240359, -0.0064520752, -0.0510274047", \
                  "0.0240018216, 0.0227845867, 0.0197222191, 0.0122992882, -0.0064917174, -0.0509115775", \
                  "0.0246033971, 0.0233680826, 0.0202730757, 0.0128146275, -0.0059845333, -0.0503340409");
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
