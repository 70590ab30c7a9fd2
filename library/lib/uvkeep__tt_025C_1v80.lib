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
    cell_leakage_power : 0.590021865;
    leakage_power () {
      value : 0.01012833;
      when : "!A";
    }
    leakage_power () {
      value : 1.1699154;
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
      capacitance : 0.0056332972;
      rise_capacitance : 0.005735;
      fall_capacitance : 0.0055315944;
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
          values ("0.0166615, 0.0209345, 0.0309882, 0.0542118, 0.11149, 0.244715", \
                  "0.0263514, 0.0318473, 0.042141, 0.0653893, 0.12286, 0.256231", \
                  "0.0364023, 0.0453618, 0.0619147, 0.0890325, 0.146248, 0.279631", \
                  "0.0526551, 0.0676021, 0.0966318, 0.145413, 0.224426, 0.358835", \
                  "0.0725463, 0.093937, 0.136667, 0.212497, 0.340986, 0.532372", \
                  "0.0939597, 0.121441, 0.177325, 0.278515, 0.457685, 0.734515");
        }
        cell_fall ("uvk_delay_x2") {
          index_1 ("0.01, 0.04, 0.1, 0.3, 0.75, 1.5");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.12");
          values ("0.0156337, 0.0192767, 0.0278107, 0.0475488, 0.0963116, 0.209795", \
                  "0.024192, 0.0290879, 0.0383659, 0.0583349, 0.107325, 0.220933", \
                  "0.0326274, 0.0406027, 0.05567, 0.0807543, 0.129894, 0.243593", \
                  "0.0435924, 0.0572449, 0.0835637, 0.128201, 0.201793, 0.319965", \
                  "0.0496802, 0.0703462, 0.11059, 0.180278, 0.298251, 0.476946", \
                  "0.0463425, 0.0739353, 0.128552, 0.224242, 0.389108, 0.644324");
        }
        rise_transition ("uvk_delay_x2") {
          index_1 ("0.01, 0.04, 0.1, 0.3, 0.75, 1.5");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.12");
          values ("0.0109677, 0.0168401, 0.0315901, 0.0669113, 0.155108, 0.360861", \
                  "0.017346, 0.021149, 0.0330779, 0.0669228, 0.155111, 0.360863", \
                  "0.0290695, 0.0353836, 0.0476076, 0.0737471, 0.155223, 0.360862", \
                  "0.0554974, 0.0666645, 0.087744, 0.122409, 0.1869, 0.365589", \
                  "0.100629, 0.116511, 0.149015, 0.205431, 0.29691, 0.448329", \
                  "0.168662, 0.187718, 0.229109, 0.306415, 0.439112, 0.636193");
        }
        fall_transition ("uvk_delay_x2") {
          index_1 ("0.01, 0.04, 0.1, 0.3, 0.75, 1.5");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.12");
          values ("0.00826578, 0.0125337, 0.0233093, 0.0492498, 0.114129, 0.265534", \
                  "0.0127883, 0.0160936, 0.0246948, 0.049261, 0.114131, 0.265536", \
                  "0.0222325, 0.0274791, 0.0374217, 0.0564943, 0.114613, 0.265535", \
                  "0.0449932, 0.0538639, 0.0708727, 0.0995832, 0.148904, 0.273155", \
                  "0.086953, 0.0997892, 0.125044, 0.169297, 0.244671, 0.362538", \
                  "0.150983, 0.166906, 0.200045, 0.259462, 0.363778, 0.526823");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("uvk_power_x2") {
          index_1 ("0.01, 0.04, 0.1, 0.3, 0.75, 1.5");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.12");
          values ("0.0190814597, 0.022699979, 0.0312341204, 0.0509804796, 0.0997469724, 0.2132207435", \
                  "0.0186356171, 0.0220381699, 0.030486603, 0.0504091651, 0.0994319721, 0.2130713431", \
                  "0.0191230125, 0.0223248534, 0.0304504531, 0.0501024485, 0.0991097714, 0.2128733424", \
                  "0.0220309093, 0.0249119885, 0.0324824264, 0.0513415615, 0.0995345691, 0.2129003401", \
                  "0.0299708842, 0.0323848633, 0.0391435013, 0.0568295763, 0.1034063639, 0.215108935", \
                  "0.0441998755, 0.0461436947, 0.0519324927, 0.0681123277, 0.1126043553, 0.2217329264");
        }
        fall_power ("uvk_power_x2") {
          index_1 ("0.01, 0.04, 0.1, 0.3, 0.75, 1.5");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.12");
          values ("-0.0066403927, -0.0095342704, -0.0172564365, -0.0364452717, -0.0849163604, -0.1982591715", \
                  "-0.0076794035, -0.0106145398, -0.0181677608, -0.0370270862, -0.0852190674, -0.198415308", \
                  "-0.0078661704, -0.0109933174, -0.0187736589, -0.0376411222, -0.0856237889, -0.198625359", \
                  "-0.0060598394, -0.0097616618, -0.0182922307, -0.0378257011, -0.0860983169, -0.1989997526", \
                  "0.0011225792, -0.003490333, -0.0137261428, -0.0352468905, -0.0850260704, -0.198729586", \
                  "0.0149966508, 0.0096108924, -0.0023972946, -0.0271299929, -0.0804694054, -0.1963929204");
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
