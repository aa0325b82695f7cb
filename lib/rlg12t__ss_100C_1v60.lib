/* rlg12t__ss_100C_1v60: written by the relatchgen characteriser (python3 -m char) from ngspice runs
   on the netlists of signoff extract. Remake it with make lib; do not edit it.
   Setup, hold and min_pulse_width hold where Q does what D asks with full swing. An edge that Q
   must make ends within 10% of VDD of its new rail, and its 50% point comes no more than 10% of
   its delay later than the same edge far from the closing GATE edge (for min_pulse_width, than
   after a wide GATE pulse). Where Q must stand, it stays within 10% of VDD of its rail. This is
   the full-pulse criterion of the feedback length study (90% swing, or within 10% of VDD of the
   rail) for a latch, whose output has no pulse to keep whole, so the pulse's width becomes a bound
   on how late the edge may come. */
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
  power_lut_template ("energy_7") {
    variable_1 : input_transition_time;
    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
  }
  lu_table_template ("constraint_3x3") {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.01, 0.5, 1.5");
    index_2 ("0.01, 0.5, 1.5");
  }
  lu_table_template ("width_3") {
    variable_1 : related_pin_transition;
    index_1 ("0.01, 0.5, 1.5");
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
  cell ("rlg12t__dlxtp_1") {
    area : 28.152;
    cell_footprint : "rlg12t__dlxtp";
    cell_leakage_power : 0.0381951;
    leakage_power () {
      when : "!D&!GATE&!Q";
      value : 0.0350957;
    }
    leakage_power () {
      when : "!D&!GATE&Q";
      value : 0.0458866;
    }
    leakage_power () {
      when : "!D&GATE&!Q";
      value : 0.0318116;
    }
    leakage_power () {
      when : "D&!GATE&!Q";
      value : 0.0398319;
    }
    leakage_power () {
      when : "D&!GATE&Q";
      value : 0.0400121;
    }
    leakage_power () {
      when : "D&GATE&Q";
      value : 0.0365328;
    }
    latch ("IQ", "IQN") {
      enable : "GATE";
      data_in : "D";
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
    pin ("D") {
      direction : input;
      capacitance : 0.00287056;
      rise_capacitance : 0.00286935;
      fall_capacitance : 0.00287056;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      internal_power () {
        when : "!GATE";
        rise_power ("energy_7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values ("0.00749857, 0.00737601, 0.00719017, 0.00699045, 0.0068833, 0.00695564, 0.00742555");
        }
        fall_power ("energy_7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values ("0.00757693, 0.00741293, 0.00720775, 0.00703254, 0.00694931, 0.00703291, 0.00749349");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : setup_falling;
        rise_constraint ("constraint_3x3") {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("0.0353638, 0.212252, 0.410071", \
            "-0.169454, -0.00864665, 0.189172", \
            "-0.424272, -0.278699, -0.0909383");
        }
        fall_constraint ("constraint_3x3") {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("0.161792, 0.397078, 0.752482", \
            "0.080542, 0.273511, 0.61215", \
            "0.0436605, 0.17146, 0.446395");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : hold_falling;
        rise_constraint ("constraint_3x3") {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("-0.0107666, -0.185962, -0.370369", \
            "0.199976, 0.0349365, -0.151147", \
            "0.471558, 0.309058, 0.128003");
        }
        fall_constraint ("constraint_3x3") {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("-0.114075, -0.344283, -0.662805", \
            "0.0450399, -0.176705, -0.47511", \
            "0.257947, 0.0404338, -0.251265");
        }
      }
    }
    pin ("GATE") {
      direction : input;
      clock : true;
      capacitance : 0.00299294;
      rise_capacitance : 0.00298988;
      fall_capacitance : 0.00299294;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      internal_power () {
        rise_power ("energy_7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values ("0.0155625, 0.0154559, 0.0152513, 0.0148996, 0.0145806, 0.0144922, 0.0148621");
        }
        fall_power ("energy_7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values ("0.0149686, 0.0148169, 0.0145917, 0.0143163, 0.0140251, 0.0139288, 0.0142499");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : min_pulse_width;
        rise_constraint ("width_3") {
          index_1 ("0.01, 0.5, 1.5");
          values ("0.190983, 0.833333, 2.5");
        }
      }
    }
    pin ("Q") {
      direction : output;
      function : "IQ";
      max_capacitance : 0.181284;
      max_transition : 1.97568;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133516, 0.00356533, 0.00952062, 0.0254232, 0.0678884, 0.181284");
          values ("0.19033, 0.201743, 0.227718, 0.285293, 0.414271, 0.740446, 1.60896", \
            "0.195648, 0.20706, 0.233036, 0.290615, 0.419626, 0.745914, 1.61338", \
            "0.207957, 0.219368, 0.245339, 0.30291, 0.43194, 0.758349, 1.62635", \
            "0.23637, 0.247774, 0.273716, 0.331225, 0.460255, 0.786778, 1.65511", \
            "0.297827, 0.309202, 0.335069, 0.392449, 0.521444, 0.848136, 1.71691", \
            "0.407173, 0.419582, 0.447224, 0.506671, 0.636663, 0.963472, 1.83242", \
            "0.572256, 0.587333, 0.619761, 0.685588, 0.820277, 1.14845, 2.01767");
        }
        rise_transition ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133516, 0.00356533, 0.00952062, 0.0254232, 0.0678884, 0.181284");
          values ("0.0459692, 0.0559294, 0.0810107, 0.14255, 0.303515, 0.754374, 1.97528", \
            "0.0459654, 0.0559383, 0.0810132, 0.142557, 0.30353, 0.754381, 1.97529", \
            "0.0459826, 0.0559185, 0.0810183, 0.142559, 0.303528, 0.754377, 1.9753", \
            "0.0459659, 0.0559493, 0.0810364, 0.142598, 0.30355, 0.754386, 1.97528", \
            "0.04615, 0.0561192, 0.0812008, 0.142729, 0.303599, 0.754388, 1.97531", \
            "0.0515612, 0.0616327, 0.0865847, 0.146887, 0.305138, 0.754483, 1.97532", \
            "0.0651497, 0.0756969, 0.100999, 0.159685, 0.312415, 0.756622, 1.97568");
        }
        cell_fall ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133516, 0.00356533, 0.00952062, 0.0254232, 0.0678884, 0.181284");
          values ("0.240249, 0.252066, 0.278064, 0.331075, 0.430717, 0.64763, 1.20222", \
            "0.246334, 0.258151, 0.284149, 0.337164, 0.436835, 0.653853, 1.20753", \
            "0.260789, 0.272603, 0.298599, 0.351618, 0.451311, 0.668482, 1.22238", \
            "0.294703, 0.306507, 0.332472, 0.385465, 0.485196, 0.702466, 1.25682", \
            "0.372811, 0.384577, 0.410452, 0.463372, 0.563202, 0.780637, 1.33539", \
            "0.539865, 0.552055, 0.578536, 0.632003, 0.732254, 0.950012, 1.50502", \
            "0.830641, 0.845144, 0.876286, 0.937507, 1.04581, 1.26865, 1.82427");
        }
        fall_transition ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133516, 0.00356533, 0.00952062, 0.0254232, 0.0678884, 0.181284");
          values ("0.0492279, 0.0575232, 0.0774274, 0.118827, 0.211124, 0.468371, 1.19706", \
            "0.049235, 0.057525, 0.0774265, 0.118821, 0.21112, 0.468374, 1.19716", \
            "0.0492275, 0.0575187, 0.0774272, 0.118827, 0.211118, 0.468382, 1.19714", \
            "0.049236, 0.0575311, 0.0774573, 0.118876, 0.211143, 0.46837, 1.19717", \
            "0.049358, 0.0576825, 0.0776459, 0.119085, 0.211253, 0.468396, 1.19717", \
            "0.0527806, 0.0609487, 0.0804162, 0.12085, 0.211981, 0.468563, 1.19713", \
            "0.066574, 0.0755854, 0.0967573, 0.138007, 0.2257, 0.474995, 1.1979");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133516, 0.00356533, 0.00952062, 0.0254232, 0.0678884, 0.181284");
          values ("0.250709, 0.262101, 0.288003, 0.345272, 0.474098, 0.800444, 1.66947", \
            "0.256013, 0.267405, 0.293308, 0.350577, 0.479424, 0.805872, 1.67403", \
            "0.268448, 0.279842, 0.305746, 0.363018, 0.491876, 0.8184, 1.68715", \
            "0.297643, 0.309038, 0.334947, 0.39223, 0.521102, 0.847613, 1.71642", \
            "0.354528, 0.365925, 0.391844, 0.449142, 0.578042, 0.904571, 1.77368", \
            "0.438925, 0.450325, 0.476252, 0.533558, 0.662468, 0.989028, 1.85808", \
            "0.552754, 0.564157, 0.590092, 0.647392, 0.776301, 1.10287, 1.97182");
        }
        rise_transition ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133516, 0.00356533, 0.00952062, 0.0254232, 0.0678884, 0.181284");
          values ("0.0459842, 0.0559738, 0.0810012, 0.142568, 0.30361, 0.754388, 1.9753", \
            "0.046003, 0.0559743, 0.0810049, 0.142571, 0.303611, 0.754382, 1.97533", \
            "0.0459811, 0.055969, 0.0809968, 0.142564, 0.303616, 0.754399, 1.97527", \
            "0.0460036, 0.0559487, 0.0809963, 0.142553, 0.30361, 0.754379, 1.97534", \
            "0.0460047, 0.0559574, 0.0809856, 0.142541, 0.303599, 0.7544, 1.97531", \
            "0.0460033, 0.0559571, 0.0809782, 0.142521, 0.303585, 0.754392, 1.97533", \
            "0.0459997, 0.0559727, 0.0809827, 0.142528, 0.303601, 0.754396, 1.97532");
        }
        cell_fall ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133516, 0.00356533, 0.00952062, 0.0254232, 0.0678884, 0.181284");
          values ("0.266174, 0.277976, 0.303817, 0.355556, 0.453732, 0.670218, 1.225", \
            "0.272148, 0.283951, 0.309796, 0.361532, 0.459708, 0.676308, 1.23018", \
            "0.285704, 0.297513, 0.323369, 0.375102, 0.473246, 0.689941, 1.24437", \
            "0.31602, 0.327833, 0.3537, 0.405431, 0.503527, 0.720207, 1.27477", \
            "0.37346, 0.385266, 0.411121, 0.462828, 0.560895, 0.777576, 1.33244", \
            "0.45981, 0.471618, 0.497469, 0.549171, 0.647281, 0.864007, 1.41887", \
            "0.579781, 0.591581, 0.617404, 0.66906, 0.767158, 0.984003, 1.53893");
        }
        fall_transition ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133516, 0.00356533, 0.00952062, 0.0254232, 0.0678884, 0.181284");
          values ("0.0482363, 0.0565101, 0.075927, 0.116392, 0.20923, 0.467838, 1.19712", \
            "0.0482311, 0.0565125, 0.0759371, 0.116365, 0.209205, 0.467821, 1.19713", \
            "0.0482608, 0.0565277, 0.0759273, 0.116308, 0.209157, 0.467814, 1.19706", \
            "0.0482877, 0.0565511, 0.0759183, 0.116228, 0.209059, 0.467788, 1.1971", \
            "0.0482863, 0.0565568, 0.0759176, 0.116139, 0.208927, 0.467746, 1.19712", \
            "0.048442, 0.0567186, 0.0760759, 0.116213, 0.208908, 0.467733, 1.19712", \
            "0.0487394, 0.0570101, 0.0763379, 0.116317, 0.208885, 0.467762, 1.19715");
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power ("energy_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133516, 0.00356533, 0.00952062, 0.0254232, 0.0678884, 0.181284");
          values ("0.0278507, 0.0279065, 0.0280218, 0.028215, 0.0284287, 0.0285801, 0.0286597", \
            "0.0277558, 0.0278116, 0.0279274, 0.0281207, 0.0283353, 0.0284808, 0.0285446", \
            "0.0276263, 0.0276819, 0.0277969, 0.0279887, 0.0282042, 0.0283483, 0.0284226", \
            "0.0274645, 0.027519, 0.0276294, 0.0278097, 0.0280215, 0.0281753, 0.0282553", \
            "0.027239, 0.027287, 0.0273815, 0.0275339, 0.0277335, 0.0279115, 0.0280185", \
            "0.0270284, 0.0270651, 0.027139, 0.0272615, 0.0274383, 0.0276352, 0.0277792", \
            "0.0271773, 0.0271992, 0.0272481, 0.0273374, 0.0274807, 0.0276754, 0.0278561");
        }
        fall_power ("energy_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133516, 0.00356533, 0.00952062, 0.0254232, 0.0678884, 0.181284");
          values ("0.0252883, 0.0253671, 0.025528, 0.0257977, 0.0260746, 0.0262547, 0.0263401", \
            "0.0251963, 0.0252704, 0.0254282, 0.0256985, 0.0259754, 0.0261448, 0.0262187", \
            "0.0250847, 0.0251514, 0.0253028, 0.025572, 0.0258504, 0.026018, 0.0260986", \
            "0.0249478, 0.0250061, 0.0251468, 0.0254061, 0.025686, 0.0258603, 0.025945", \
            "0.0247893, 0.0248376, 0.0249564, 0.0251857, 0.0254661, 0.0256681, 0.0257703", \
            "0.024681, 0.0247095, 0.0247891, 0.0249684, 0.0252393, 0.0254859, 0.0256329", \
            "0.0250074, 0.0250101, 0.0250389, 0.0251458, 0.0253669, 0.0256339, 0.0258323");
        }
      }
      internal_power () {
        related_pin : "GATE";
        rise_power ("energy_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133516, 0.00356533, 0.00952062, 0.0254232, 0.0678884, 0.181284");
          values ("0.0354609, 0.0355145, 0.0356188, 0.0357741, 0.0359346, 0.0360782, 0.0362082", \
            "0.035398, 0.0354514, 0.035556, 0.0357114, 0.0358714, 0.0360083, 0.0360707", \
            "0.0352979, 0.0353512, 0.035456, 0.0356123, 0.0357721, 0.0358994, 0.0359879", \
            "0.0351684, 0.0352218, 0.0353273, 0.035486, 0.0356478, 0.0357667, 0.0358925", \
            "0.0352145, 0.0352683, 0.0353753, 0.0355374, 0.0357041, 0.0358177, 0.0359032", \
            "0.0355049, 0.035559, 0.0356669, 0.0358313, 0.0360014, 0.0361209, 0.0361942", \
            "0.0361241, 0.0361784, 0.0362863, 0.0364503, 0.0366177, 0.0367415, 0.0368181");
        }
        fall_power ("energy_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133516, 0.00356533, 0.00952062, 0.0254232, 0.0678884, 0.181284");
          values ("0.0337411, 0.0338423, 0.0340284, 0.0342812, 0.034496, 0.0346322, 0.034729", \
            "0.0337314, 0.0338269, 0.0340094, 0.0342634, 0.034477, 0.0346076, 0.0346397", \
            "0.0337062, 0.033793, 0.0339697, 0.0342267, 0.0344396, 0.0345641, 0.0346241", \
            "0.0335748, 0.0336531, 0.0338245, 0.0340866, 0.0343036, 0.0344221, 0.0345195", \
            "0.033383, 0.0334574, 0.0336243, 0.0338882, 0.0341179, 0.0342336, 0.0343033", \
            "0.0332678, 0.033339, 0.0334983, 0.0337547, 0.0339959, 0.0341265, 0.0341897", \
            "0.0335218, 0.0335862, 0.033731, 0.0339693, 0.034218, 0.034375, 0.0344521");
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
