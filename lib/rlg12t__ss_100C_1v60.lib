/* rlg12t__ss_100C_1v60: written by the relatchgen characteriser (python3 -m char) from ngspice runs
   on the netlists of signoff extract. Remake it with make lib; do not edit it. */
library ("rlg12t__ss_100C_1v60") {
  technology (cmos);
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  default_max_transition : 1.5;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_voltage : 1.6;
  nom_temperature : 100;
  operating_conditions ("ss_100C_1v60") {
    process : 1;
    voltage : 1.6;
    temperature : 100;
  }
  default_operating_conditions : "ss_100C_1v60";
  voltage_map (VPWR, 1.6);
  voltage_map (VGND, 0);
  voltage_map (VPB, 1.6);
  voltage_map (VNB, 0);
  lu_table_template ("delay_7x7") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
    index_2 ("0.0005, 0.00133516, 0.00356533, 0.00952062, 0.0254232, 0.0678884, 0.181284");
  }
  power_lut_template ("energy_7x7") {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
    index_2 ("0.0005, 0.00133516, 0.00356533, 0.00952062, 0.0254232, 0.0678884, 0.181284");
  }
  cell ("rlg12t__inv_4") {
    area : 9.384;
    cell_footprint : "rlg12t__inv";
    cell_leakage_power : 0.0180636;
    leakage_power () {
      when : "!A";
      value : 0.0237507;
    }
    leakage_power () {
      when : "A";
      value : 0.0123764;
    }
    pg_pin ("VGND") {
      pg_type : primary_ground;
      voltage_name : "VGND";
      related_bias_pin : "VNB";
    }
    pg_pin ("VNB") {
      pg_type : pwell;
      voltage_name : "VNB";
      physical_connection : device_layer;
    }
    pg_pin ("VPB") {
      pg_type : nwell;
      voltage_name : "VPB";
      physical_connection : device_layer;
    }
    pg_pin ("VPWR") {
      pg_type : primary_power;
      voltage_name : "VPWR";
      related_bias_pin : "VPB";
    }
    pin ("A") {
      direction : input;
      capacitance : 0.010806;
      rise_capacitance : 0.010806;
      fall_capacitance : 0.0108057;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Y") {
      direction : output;
      function : "(!A)";
      max_capacitance : 0.725137;
      max_transition : 1.96885;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.002, 0.00534066, 0.0142613, 0.0380825, 0.101693, 0.271553, 0.725137");
          values ("0.0283574, 0.0353927, 0.0532196, 0.0993482, 0.221279, 0.546078, 1.41414", \
            "0.0339789, 0.0410104, 0.0590339, 0.105499, 0.227721, 0.552772, 1.41999", \
            "0.0484953, 0.0553143, 0.0732203, 0.119915, 0.242515, 0.56794, 1.43541", \
            "0.0774499, 0.0874859, 0.107474, 0.153938, 0.276793, 0.602631, 1.47074", \
            "0.12431, 0.141389, 0.175132, 0.233967, 0.356562, 0.682662, 1.55128", \
            "0.199445, 0.228636, 0.286231, 0.385321, 0.542181, 0.867859, 1.73671", \
            "0.320829, 0.369085, 0.466031, 0.634448, 0.898071, 1.29678, 2.16487");
        }
        rise_transition ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.002, 0.00534066, 0.0142613, 0.0380825, 0.101693, 0.271553, 0.725137");
          values ("0.0215514, 0.030551, 0.0545811, 0.118734, 0.29003, 0.747428, 1.96883", \
            "0.0215514, 0.0305511, 0.0545801, 0.118734, 0.290031, 0.747432, 1.96883", \
            "0.0231245, 0.0309939, 0.0545817, 0.118735, 0.290029, 0.747427, 1.96883", \
            "0.0368243, 0.0427432, 0.0600628, 0.118749, 0.290033, 0.747434, 1.96884", \
            "0.0635397, 0.0729781, 0.0924357, 0.136013, 0.290339, 0.747433, 1.96883", \
            "0.112352, 0.127959, 0.1584, 0.212822, 0.329544, 0.74751, 1.96884", \
            "0.195518, 0.223312, 0.276285, 0.364356, 0.507067, 0.825341, 1.96885");
        }
        cell_fall ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.002, 0.00534066, 0.0142613, 0.0380825, 0.101693, 0.271553, 0.725137");
          values ("0.0207461, 0.0251965, 0.0365107, 0.0658747, 0.1436, 0.350697, 0.904319", \
            "0.0256193, 0.030162, 0.0416843, 0.0712719, 0.149165, 0.356434, 0.909215", \
            "0.0367064, 0.0422066, 0.0539702, 0.0838026, 0.16193, 0.369423, 0.922597", \
            "0.0530673, 0.0619397, 0.0800237, 0.113125, 0.191442, 0.39915, 0.952761", \
            "0.0749737, 0.0894585, 0.118782, 0.171384, 0.260039, 0.467759, 1.02159", \
            "0.0989526, 0.123025, 0.171355, 0.256948, 0.397106, 0.626757, 1.18023", \
            "0.110628, 0.150599, 0.230902, 0.372204, 0.600128, 0.956448, 1.54736");
        }
        fall_transition ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.002, 0.00534066, 0.0142613, 0.0380825, 0.101693, 0.271553, 0.725137");
          values ("0.0127546, 0.0181833, 0.0326988, 0.0714729, 0.175026, 0.451563, 1.18995", \
            "0.0127543, 0.0181847, 0.0326979, 0.071476, 0.175031, 0.451563, 1.19", \
            "0.0174101, 0.0212228, 0.0335411, 0.0714733, 0.175025, 0.451555, 1.19", \
            "0.0293303, 0.0347854, 0.0463145, 0.0759933, 0.175028, 0.451555, 1.19", \
            "0.0513792, 0.0597086, 0.0767358, 0.108841, 0.186723, 0.451546, 1.19001", \
            "0.0921995, 0.105505, 0.131875, 0.179632, 0.263579, 0.474645, 1.19002", \
            "0.166895, 0.189231, 0.232366, 0.30689, 0.431797, 0.645076, 1.22832");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.002, 0.00534066, 0.0142613, 0.0380825, 0.101693, 0.271553, 0.725137");
          values ("0.011198, 0.011619, 0.0120986, 0.0124318, 0.0125876, 0.0126867, 0.0126922", \
            "0.0104218, 0.010862, 0.0115126, 0.012107, 0.0124443, 0.0125425, 0.0127083", \
            "0.00978827, 0.0101177, 0.0107348, 0.0115314, 0.0121507, 0.0124425, 0.0122587", \
            "0.00943825, 0.00962976, 0.0100425, 0.0107677, 0.0116171, 0.0121986, 0.0123578", \
            "0.00946514, 0.0095295, 0.00971043, 0.0101362, 0.0108948, 0.0117249, 0.0122162", \
            "0.0101718, 0.0101006, 0.0100221, 0.010051, 0.0103759, 0.0110878, 0.011835", \
            "0.012531, 0.0122499, 0.0117924, 0.0112323, 0.0108036, 0.0108177, 0.0113641");
        }
        fall_power ("energy_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.002, 0.00534066, 0.0142613, 0.0380825, 0.101693, 0.271553, 0.725137");
          values ("0.0107957, 0.0111465, 0.0115289, 0.0117671, 0.0118465, 0.0119815, 0.0120343", \
            "0.0098999, 0.0103847, 0.0110278, 0.0115275, 0.0117642, 0.0117502, 0.0119274", \
            "0.00889085, 0.00937944, 0.0101956, 0.0110391, 0.0115585, 0.0117513, 0.0113965", \
            "0.0081293, 0.00846658, 0.00917815, 0.0102251, 0.0111185, 0.0115906, 0.0116427", \
            "0.00789122, 0.0080405, 0.00843042, 0.00926192, 0.0103768, 0.0112179, 0.0115843", \
            "0.00847129, 0.00843578, 0.00846179, 0.00875451, 0.00955539, 0.0106017, 0.0113195", \
            "0.0108623, 0.0105815, 0.0101294, 0.00965993, 0.00954381, 0.0100843, 0.0109161");
        }
      }
    }
  }
  cell ("rlg12t__tap_1") {
    area : 1.8768;
    pg_pin ("VGND") {
      pg_type : primary_ground;
      voltage_name : "VGND";
    }
    pg_pin ("VPWR") {
      pg_type : primary_power;
      voltage_name : "VPWR";
    }
  }
}
