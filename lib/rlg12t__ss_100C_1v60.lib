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
      capacitance : 0.0110484;
      rise_capacitance : 0.0110473;
      fall_capacitance : 0.0110484;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Y") {
      direction : output;
      function : "(!A)";
      max_capacitance : 0.725137;
      max_transition : 1.96915;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.002, 0.00534066, 0.0142613, 0.0380825, 0.101693, 0.271553, 0.725137");
          values ("0.0288663, 0.0359252, 0.0537835, 0.0999364, 0.221882, 0.546685, 1.41474", \
            "0.0344537, 0.0415078, 0.059568, 0.10607, 0.228314, 0.553376, 1.4206", \
            "0.0489414, 0.0557775, 0.0737162, 0.120456, 0.243093, 0.568537, 1.43602", \
            "0.0780952, 0.0880515, 0.107936, 0.154439, 0.277341, 0.603212, 1.47134", \
            "0.125271, 0.14221, 0.175773, 0.234451, 0.35707, 0.683217, 1.55187", \
            "0.200917, 0.22987, 0.28717, 0.385988, 0.542658, 0.868376, 1.73727", \
            "0.323037, 0.370948, 0.46744, 0.635416, 0.898728, 1.29726, 2.1654");
        }
        rise_transition ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.002, 0.00534066, 0.0142613, 0.0380825, 0.101693, 0.271553, 0.725137");
          values ("0.0218533, 0.0308529, 0.0548827, 0.119037, 0.29033, 0.747725, 1.96913", \
            "0.0218536, 0.0308526, 0.0548823, 0.119038, 0.290329, 0.747732, 1.96914", \
            "0.0233068, 0.03122, 0.0548837, 0.119037, 0.290331, 0.747725, 1.96913", \
            "0.0369835, 0.0428168, 0.0602283, 0.119042, 0.290335, 0.747735, 1.96914", \
            "0.0637807, 0.073159, 0.0925465, 0.136159, 0.290622, 0.747737, 1.96914", \
            "0.112832, 0.128301, 0.158607, 0.212918, 0.329695, 0.747807, 1.96915", \
            "0.196499, 0.224051, 0.276716, 0.364553, 0.50715, 0.825497, 1.96915");
        }
        cell_fall ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.002, 0.00534066, 0.0142613, 0.0380825, 0.101693, 0.271553, 0.725137");
          values ("0.0211041, 0.0255632, 0.0368893, 0.0662625, 0.143993, 0.351092, 0.904715", \
            "0.0259609, 0.0305134, 0.0420516, 0.071654, 0.149556, 0.356829, 0.90961", \
            "0.0371074, 0.0425733, 0.0543195, 0.0841738, 0.162315, 0.369814, 0.922991", \
            "0.0536098, 0.0624244, 0.0804317, 0.113477, 0.191817, 0.399536, 0.953154", \
            "0.0757507, 0.0901336, 0.119327, 0.171812, 0.260395, 0.468137, 1.02198", \
            "0.100127, 0.124022, 0.172121, 0.257513, 0.397531, 0.627118, 1.18061", \
            "0.112434, 0.152113, 0.232043, 0.372999, 0.600689, 0.956861, 1.54772");
        }
        fall_transition ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.002, 0.00534066, 0.0142613, 0.0380825, 0.101693, 0.271553, 0.725137");
          values ("0.0129374, 0.0183665, 0.03288, 0.0716578, 0.175213, 0.451746, 1.19014", \
            "0.012937, 0.018367, 0.0328817, 0.0716557, 0.175215, 0.451747, 1.19018", \
            "0.0174658, 0.0213086, 0.0336754, 0.0716591, 0.175212, 0.451734, 1.19018", \
            "0.0294722, 0.0348921, 0.0463823, 0.0761008, 0.175207, 0.451742, 1.19019", \
            "0.0516108, 0.0598766, 0.0768374, 0.108887, 0.186826, 0.451734, 1.19019", \
            "0.092608, 0.105806, 0.132061, 0.179717, 0.263613, 0.474758, 1.1902", \
            "0.167643, 0.189795, 0.232706, 0.307067, 0.431869, 0.645104, 1.22844");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.002, 0.00534066, 0.0142613, 0.0380825, 0.101693, 0.271553, 0.725137");
          values ("0.0114391, 0.0118766, 0.0123761, 0.0127233, 0.0128866, 0.0129872, 0.0129924", \
            "0.0106356, 0.0110916, 0.0117671, 0.0123855, 0.0127371, 0.0128418, 0.013016", \
            "0.00997978, 0.0103195, 0.0109594, 0.0117871, 0.0124311, 0.012736, 0.0125575", \
            "0.00961216, 0.00981104, 0.0102395, 0.0109929, 0.0118762, 0.0124818, 0.0126543", \
            "0.00962873, 0.00969778, 0.00988858, 0.0103333, 0.0111228, 0.0119877, 0.0124999", \
            "0.0103274, 0.0102597, 0.0101879, 0.010229, 0.0105758, 0.0113214, 0.0121015", \
            "0.0126754, 0.0123992, 0.0119485, 0.0113975, 0.010983, 0.0110211, 0.0116003");
        }
        fall_power ("energy_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.002, 0.00534066, 0.0142613, 0.0380825, 0.101693, 0.271553, 0.725137");
          values ("0.0110351, 0.0113946, 0.0117871, 0.0120324, 0.0121151, 0.0122514, 0.0123024", \
            "0.0101201, 0.0106138, 0.0112739, 0.0117863, 0.0120299, 0.0120189, 0.0121949", \
            "0.00909091, 0.0095866, 0.0104215, 0.0112851, 0.0118182, 0.0120173, 0.0116717", \
            "0.00830297, 0.00864725, 0.0093772, 0.0104503, 0.0113676, 0.0118523, 0.0119089", \
            "0.00804882, 0.00820342, 0.00860595, 0.00946033, 0.0106062, 0.0114691, 0.0118483", \
            "0.00861771, 0.00858652, 0.00862078, 0.00892879, 0.00975594, 0.0108338, 0.0115709", \
            "0.0109963, 0.0107203, 0.0102756, 0.00981736, 0.00971979, 0.01029, 0.0111508");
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
