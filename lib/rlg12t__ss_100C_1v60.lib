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
      capacitance : 0.01083;
      rise_capacitance : 0.01083;
      fall_capacitance : 0.0108299;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Y") {
      direction : output;
      function : "(!A)";
      max_capacitance : 0.725137;
      max_transition : 1.96891;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.002, 0.00534066, 0.0142613, 0.0380825, 0.101693, 0.271553, 0.725137");
          values ("0.0284427, 0.0354793, 0.053309, 0.09944, 0.221373, 0.546172, 1.41423", \
            "0.0340596, 0.0410931, 0.05912, 0.105589, 0.227813, 0.552866, 1.42009", \
            "0.0485718, 0.0553925, 0.0733018, 0.120001, 0.242606, 0.568033, 1.43551", \
            "0.0775651, 0.087584, 0.107551, 0.154019, 0.27688, 0.602722, 1.47084", \
            "0.124489, 0.141539, 0.175244, 0.234047, 0.356644, 0.68275, 1.55137", \
            "0.199732, 0.228872, 0.286404, 0.385438, 0.54226, 0.867943, 1.7368", \
            "0.321273, 0.369454, 0.466303, 0.634627, 0.898186, 1.29686, 2.16496");
        }
        rise_transition ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.002, 0.00534066, 0.0142613, 0.0380825, 0.101693, 0.271553, 0.725137");
          values ("0.0216172, 0.0306168, 0.054647, 0.118801, 0.290096, 0.747494, 1.96889", \
            "0.0216169, 0.0306168, 0.0546474, 0.118801, 0.290097, 0.747498, 1.9689", \
            "0.0231724, 0.0310487, 0.0546479, 0.118802, 0.290095, 0.747493, 1.9689", \
            "0.036868, 0.0427701, 0.0601079, 0.118812, 0.290099, 0.7475, 1.96891", \
            "0.0636006, 0.0730259, 0.0924686, 0.136053, 0.290403, 0.7475, 1.9689", \
            "0.11247, 0.128048, 0.158456, 0.212856, 0.329586, 0.747576, 1.96891", \
            "0.195741, 0.223486, 0.276392, 0.364413, 0.507097, 0.825384, 1.96891");
        }
        cell_fall ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.002, 0.00534066, 0.0142613, 0.0380825, 0.101693, 0.271553, 0.725137");
          values ("0.0208042, 0.0252548, 0.03657, 0.0659348, 0.143661, 0.350758, 0.90438", \
            "0.0256758, 0.030219, 0.0417424, 0.0713313, 0.149225, 0.356495, 0.909276", \
            "0.036775, 0.0422672, 0.0540262, 0.0838609, 0.16199, 0.369483, 0.922658", \
            "0.0531653, 0.0620247, 0.0800919, 0.113181, 0.191501, 0.39921, 0.952822", \
            "0.0751209, 0.0895837, 0.118879, 0.171455, 0.260095, 0.467818, 1.02165", \
            "0.0991831, 0.123217, 0.171498, 0.257048, 0.397176, 0.626814, 1.18029", \
            "0.110994, 0.150901, 0.231125, 0.372353, 0.600227, 0.956516, 1.54742");
        }
        fall_transition ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.002, 0.00534066, 0.0142613, 0.0380825, 0.101693, 0.271553, 0.725137");
          values ("0.0127954, 0.0182245, 0.0327395, 0.0715121, 0.175067, 0.451604, 1.18999", \
            "0.0127948, 0.0182237, 0.032739, 0.071516, 0.175071, 0.451604, 1.19004", \
            "0.0174299, 0.0212461, 0.0335737, 0.0715143, 0.175066, 0.451595, 1.19004", \
            "0.0293685, 0.0348153, 0.0463365, 0.0760222, 0.175068, 0.451596, 1.19004", \
            "0.05144, 0.0597544, 0.0767658, 0.108858, 0.186751, 0.451587, 1.19005", \
            "0.0922966, 0.105581, 0.131927, 0.179661, 0.263596, 0.474675, 1.19006", \
            "0.167069, 0.189362, 0.232452, 0.30694, 0.431824, 0.645092, 1.22835");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.002, 0.00534066, 0.0142613, 0.0380825, 0.101693, 0.271553, 0.725137");
          values ("0.0112385, 0.0116607, 0.0121419, 0.0124764, 0.0126325, 0.0127324, 0.0127391", \
            "0.0104589, 0.0109004, 0.0115534, 0.0121502, 0.0124896, 0.0125883, 0.0127558", \
            "0.00982229, 0.0101526, 0.0107721, 0.011572, 0.0121937, 0.0124871, 0.0123061", \
            "0.00946957, 0.00966182, 0.0100763, 0.0108046, 0.0116581, 0.0122426, 0.0124049", \
            "0.00949473, 0.00955964, 0.0097418, 0.0101698, 0.0109316, 0.0117661, 0.0122627", \
            "0.0101999, 0.0101292, 0.0100516, 0.0100821, 0.0104093, 0.0111256, 0.0118805", \
            "0.0125569, 0.0122767, 0.0118205, 0.0112617, 0.010835, 0.0108521, 0.0113998");
        }
        fall_power ("energy_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.002, 0.00534066, 0.0142613, 0.0380825, 0.101693, 0.271553, 0.725137");
          values ("0.0108451, 0.0111959, 0.011579, 0.0118178, 0.0118973, 0.0120325, 0.0120845", \
            "0.00994726, 0.0104323, 0.011077, 0.0115775, 0.0118149, 0.0118011, 0.0119776", \
            "0.0089358, 0.00942524, 0.0102423, 0.0110877, 0.0116081, 0.0118021, 0.0114546", \
            "0.00817021, 0.00850821, 0.0092216, 0.0102714, 0.0111674, 0.011641, 0.0116927", \
            "0.00792958, 0.00807941, 0.00847075, 0.00930492, 0.0104238, 0.011267, 0.0116341", \
            "0.00850763, 0.00847275, 0.00849982, 0.00879444, 0.00959833, 0.0106488, 0.0113687", \
            "0.0108962, 0.0106163, 0.0101654, 0.0096976, 0.0095836, 0.0101282, 0.0109562");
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
