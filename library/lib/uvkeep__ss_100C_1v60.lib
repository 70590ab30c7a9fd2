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
    cell_leakage_power : 2.9196;
    leakage_power () {
      value : 0.01816;
      when : "!A";
    }
    leakage_power () {
      value : 5.82104;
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
      capacitance : 0.0058427469;
      rise_capacitance : 0.0059502187;
      fall_capacitance : 0.005735275;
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
          values ("0.0225534, 0.0279746, 0.040703, 0.0702522, 0.143367, 0.313583", \
                  "0.0338183, 0.0393886, 0.0521424, 0.0819164, 0.155259, 0.325603", \
                  "0.0474599, 0.0572678, 0.0753644, 0.106307, 0.179689, 0.350153", \
                  "0.0661972, 0.0845093, 0.118869, 0.174458, 0.262468, 0.432685", \
                  "0.0780654, 0.1065, 0.162005, 0.255597, 0.404983, 0.619809", \
                  "0.0767959, 0.115074, 0.191262, 0.324403, 0.545415, 0.865931");
        }
        cell_fall ("uvk_delay_x2") {
          index_1 ("0.01, 0.04, 0.1, 0.3, 0.75, 1.5");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.12");
          values ("0.0239605, 0.0294531, 0.0423544, 0.072297, 0.146388, 0.318875", \
                  "0.0349511, 0.0405401, 0.053755, 0.0841594, 0.158596, 0.331261", \
                  "0.0520239, 0.0610151, 0.0780989, 0.109088, 0.183819, 0.356736", \
                  "0.0844205, 0.100738, 0.13193, 0.183999, 0.269366, 0.442248", \
                  "0.127586, 0.153673, 0.204087, 0.289407, 0.429212, 0.636758", \
                  "0.176935, 0.213346, 0.284406, 0.406289, 0.608971, 0.911145");
        }
        rise_transition ("uvk_delay_x2") {
          index_1 ("0.01, 0.04, 0.1, 0.3, 0.75, 1.5");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.12");
          values ("0.0155427, 0.023085, 0.0419571, 0.0871571, 0.200042, 0.463433", \
                  "0.0191245, 0.0249975, 0.0421748, 0.0871622, 0.200051, 0.463431", \
                  "0.0336095, 0.0402923, 0.0531971, 0.0902341, 0.200051, 0.463431", \
                  "0.066344, 0.078273, 0.100296, 0.137481, 0.22056, 0.463715", \
                  "0.116505, 0.136669, 0.174635, 0.235416, 0.333221, 0.524118", \
                  "0.182329, 0.210222, 0.265204, 0.356991, 0.500227, 0.712676");
        }
        fall_transition ("uvk_delay_x2") {
          index_1 ("0.01, 0.04, 0.1, 0.3, 0.75, 1.5");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.12");
          values ("0.0139027, 0.0205137, 0.0371585, 0.0772123, 0.177407, 0.411252", \
                  "0.0155338, 0.0211852, 0.0371829, 0.0772146, 0.177411, 0.411251", \
                  "0.026553, 0.0324693, 0.044481, 0.0786531, 0.177411, 0.41125", \
                  "0.0531772, 0.063493, 0.0830219, 0.116478, 0.191573, 0.411251", \
                  "0.0980216, 0.114458, 0.145656, 0.19795, 0.285891, 0.456282", \
                  "0.159863, 0.182874, 0.227056, 0.301528, 0.425007, 0.616296");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("uvk_power_x2") {
          index_1 ("0.01, 0.04, 0.1, 0.3, 0.75, 1.5");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.12");
          values ("0.0164047851, 0.0192172621, 0.0258636562, 0.0413767654, 0.0798535375, 0.169489472", \
                  "0.0158528983, 0.0186182284, 0.0253558166, 0.0410607649, 0.0796994567, 0.1694190712", \
                  "0.0158321425, 0.0184625456, 0.0250459189, 0.0407284433, 0.0794778552, 0.1693054696", \
                  "0.0167729358, 0.0192201339, 0.0254812493, 0.040773238, 0.07929273, 0.1691294644", \
                  "0.0197713241, 0.0219833222, 0.0278306776, 0.0425081063, 0.0802555983, 0.1695070527", \
                  "0.0254124246, 0.0273527427, 0.0326992981, 0.0466266468, 0.0833227788, 0.1714094332");
        }
        fall_power ("uvk_power_x2") {
          index_1 ("0.01, 0.04, 0.1, 0.3, 0.75, 1.5");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.12");
          values ("-0.0049387922, -0.0072353292, -0.0133714042, -0.0285653318, -0.0668791008, -0.1564451813", \
                  "-0.0058670581, -0.0081278658, -0.0140611289, -0.0289783693, -0.0670928959, -0.1565585443", \
                  "-0.0062375332, -0.0086263785, -0.0146569233, -0.0294822917, -0.06739135, -0.1567069184", \
                  "-0.0058167186, -0.0084338651, -0.0148220594, -0.0299670666, -0.0678990165, -0.1570336568", \
                  "-0.0033757564, -0.0063598629, -0.0133370332, -0.0291909044, -0.0677732702, -0.1571802146", \
                  "0.0018693833, -0.0015503232, -0.0093456311, -0.0263226975, -0.0660850585, -0.1564092349");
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
