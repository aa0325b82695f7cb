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
    area : 26.2752;
    cell_footprint : "rlg12t__dlxtp";
    cell_leakage_power : 0.0373693;
    leakage_power () {
      when : "!D&!GATE&!Q";
      value : 0.0341585;
    }
    leakage_power () {
      when : "!D&!GATE&Q";
      value : 0.0451707;
    }
    leakage_power () {
      when : "!D&GATE&!Q";
      value : 0.0308757;
    }
    leakage_power () {
      when : "D&!GATE&!Q";
      value : 0.0388964;
    }
    leakage_power () {
      when : "D&!GATE&Q";
      value : 0.0392968;
    }
    leakage_power () {
      when : "D&GATE&Q";
      value : 0.0358179;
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
      capacitance : 0.00287013;
      rise_capacitance : 0.00286874;
      fall_capacitance : 0.00287013;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      internal_power () {
        when : "!GATE";
        rise_power ("energy_7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values ("0.00753647, 0.00741369, 0.00722789, 0.00702854, 0.00692072, 0.00699119, 0.00746132");
        }
        fall_power ("energy_7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values ("0.00754674, 0.00738153, 0.00717556, 0.00700021, 0.00691721, 0.00700133, 0.00746262");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : setup_falling;
        rise_constraint ("constraint_3x3") {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("0.026416, 0.202458, 0.396924", \
            "-0.178402, -0.0192871, 0.173503", \
            "-0.436572, -0.292692, -0.108285");
        }
        fall_constraint ("constraint_3x3") {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("0.156628, 0.391915, 0.742289", \
            "0.0728394, 0.264115, 0.601078", \
            "0.0292521, 0.157052, 0.428634");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : hold_falling;
        rise_constraint ("constraint_3x3") {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("-0.00395508, -0.176611, -0.35599", \
            "0.209326, 0.0451335, -0.135921", \
            "0.484261, 0.322607, 0.144906");
        }
        fall_constraint ("constraint_3x3") {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("-0.107373, -0.335889, -0.646029", \
            "0.0585124, -0.160693, -0.454069", \
            "0.279801, 0.0631348, -0.226888");
        }
      }
    }
    pin ("GATE") {
      direction : input;
      clock : true;
      capacitance : 0.00297914;
      rise_capacitance : 0.00297404;
      fall_capacitance : 0.00297914;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      internal_power () {
        rise_power ("energy_7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values ("0.0164182, 0.0163213, 0.0161289, 0.0157769, 0.015439, 0.0153287, 0.015678");
        }
        fall_power ("energy_7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values ("0.0157837, 0.0156326, 0.0154071, 0.0151275, 0.0148183, 0.0147004, 0.0150026");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : min_pulse_width;
        rise_constraint ("width_3") {
          index_1 ("0.01, 0.5, 1.5");
          values ("0.188896, 0.833333, 2.5");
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
          values ("0.18618, 0.197442, 0.223139, 0.280345, 0.408992, 0.735091, 1.60361", \
            "0.191494, 0.202755, 0.228453, 0.285662, 0.414343, 0.740553, 1.60801", \
            "0.203797, 0.215056, 0.240749, 0.297951, 0.42665, 0.752986, 1.62097", \
            "0.232201, 0.243452, 0.269114, 0.326251, 0.454954, 0.781401, 1.64973", \
            "0.293436, 0.304661, 0.330249, 0.387259, 0.515932, 0.842556, 1.71132", \
            "0.401572, 0.413853, 0.441259, 0.500387, 0.630098, 0.956841, 1.82579", \
            "0.564204, 0.579158, 0.611345, 0.676806, 0.81107, 1.13912, 2.00834");
        }
        rise_transition ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133516, 0.00356533, 0.00952062, 0.0254232, 0.0678884, 0.181284");
          values ("0.0453105, 0.0552208, 0.0802809, 0.141869, 0.303121, 0.754312, 1.97526", \
            "0.045305, 0.0552232, 0.0802786, 0.141869, 0.303131, 0.754322, 1.97527", \
            "0.0453192, 0.0552275, 0.0802825, 0.141881, 0.303129, 0.754322, 1.9753", \
            "0.0453177, 0.0552329, 0.0803084, 0.141916, 0.303151, 0.754317, 1.9753", \
            "0.0455135, 0.0554272, 0.0804857, 0.142054, 0.3032, 0.754326, 1.97528", \
            "0.0510205, 0.0610541, 0.0859813, 0.146317, 0.304792, 0.754423, 1.97534", \
            "0.0646579, 0.0751614, 0.100384, 0.159002, 0.311881, 0.756535, 1.97568");
        }
        cell_fall ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133516, 0.00356533, 0.00952062, 0.0254232, 0.0678884, 0.181284");
          values ("0.234909, 0.246524, 0.272125, 0.324475, 0.423203, 0.639376, 1.19384", \
            "0.240984, 0.252601, 0.278204, 0.330559, 0.429315, 0.645593, 1.19914", \
            "0.255434, 0.267047, 0.292644, 0.345004, 0.443782, 0.660211, 1.21398", \
            "0.289339, 0.300942, 0.326507, 0.37884, 0.477659, 0.694189, 1.24841", \
            "0.367432, 0.378994, 0.404469, 0.456733, 0.555658, 0.772358, 1.32699", \
            "0.533625, 0.545654, 0.571833, 0.624743, 0.724129, 0.94116, 1.49605", \
            "0.821712, 0.836056, 0.866893, 0.927615, 1.03513, 1.25724, 1.81274");
        }
        fall_transition ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133516, 0.00356533, 0.00952062, 0.0254232, 0.0678884, 0.181284");
          values ("0.0483218, 0.0565255, 0.0762778, 0.117472, 0.209687, 0.467503, 1.19696", \
            "0.0483259, 0.0565171, 0.0762691, 0.117474, 0.209685, 0.46752, 1.19701", \
            "0.0483145, 0.0565206, 0.0762836, 0.117478, 0.209681, 0.467515, 1.19703", \
            "0.0483233, 0.0565327, 0.0763161, 0.117529, 0.209706, 0.467518, 1.19699", \
            "0.0484639, 0.0566898, 0.076501, 0.117742, 0.209815, 0.467521, 1.197", \
            "0.0521134, 0.0602102, 0.0795367, 0.119685, 0.210604, 0.467709, 1.19705", \
            "0.0659799, 0.0749082, 0.0959482, 0.136982, 0.224434, 0.474167, 1.19781");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133516, 0.00356533, 0.00952062, 0.0254232, 0.0678884, 0.181284");
          values ("0.253541, 0.264778, 0.290392, 0.347267, 0.475755, 0.802041, 1.67108", \
            "0.258873, 0.270111, 0.295725, 0.3526, 0.481109, 0.807496, 1.67569", \
            "0.271337, 0.282575, 0.308191, 0.365069, 0.493589, 0.82005, 1.6887", \
            "0.300515, 0.311755, 0.337376, 0.394265, 0.522803, 0.849251, 1.71813", \
            "0.358149, 0.369391, 0.395023, 0.451929, 0.580497, 0.906951, 1.77599", \
            "0.44446, 0.455706, 0.481347, 0.538262, 0.666841, 0.993347, 1.86234", \
            "0.562113, 0.573364, 0.599014, 0.655926, 0.784503, 1.11101, 1.97996");
        }
        rise_transition ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133516, 0.00356533, 0.00952062, 0.0254232, 0.0678884, 0.181284");
          values ("0.0453709, 0.0552943, 0.0802894, 0.141904, 0.303226, 0.754326, 1.97531", \
            "0.0453668, 0.0552896, 0.0802954, 0.141907, 0.303226, 0.754334, 1.97533", \
            "0.0453677, 0.0552951, 0.0802821, 0.141898, 0.30322, 0.754316, 1.97528", \
            "0.0453469, 0.0552895, 0.0802853, 0.141889, 0.303215, 0.754335, 1.97534", \
            "0.0453578, 0.0552885, 0.0802662, 0.14187, 0.303209, 0.754333, 1.97533", \
            "0.0453528, 0.0552878, 0.080263, 0.141853, 0.303196, 0.754339, 1.97534", \
            "0.0453622, 0.0552865, 0.0802782, 0.141863, 0.30321, 0.754323, 1.97533");
        }
        cell_fall ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133516, 0.00356533, 0.00952062, 0.0254232, 0.0678884, 0.181284");
          values ("0.26373, 0.275308, 0.300724, 0.351818, 0.449133, 0.664943, 1.21961", \
            "0.269871, 0.28145, 0.306874, 0.357969, 0.455285, 0.671205, 1.22496", \
            "0.283716, 0.295302, 0.320735, 0.371829, 0.469117, 0.685129, 1.23945", \
            "0.31437, 0.32596, 0.351407, 0.402501, 0.499747, 0.715741, 1.27021", \
            "0.372653, 0.384238, 0.409669, 0.460742, 0.557965, 0.773952, 1.32866", \
            "0.461047, 0.472632, 0.498058, 0.549126, 0.646401, 0.862443, 1.41718", \
            "0.585062, 0.596644, 0.622052, 0.67309, 0.770367, 0.986542, 1.54136");
        }
        fall_transition ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133516, 0.00356533, 0.00952062, 0.0254232, 0.0678884, 0.181284");
          values ("0.0471925, 0.05541, 0.0747519, 0.115073, 0.207838, 0.466989, 1.19696", \
            "0.0472058, 0.0554281, 0.0747517, 0.115047, 0.207815, 0.466992, 1.197", \
            "0.0472298, 0.0554381, 0.0747526, 0.115, 0.20777, 0.466982, 1.19696", \
            "0.047258, 0.0554692, 0.0747532, 0.114923, 0.207675, 0.466952, 1.19699", \
            "0.0472585, 0.0554662, 0.0747487, 0.114837, 0.207553, 0.466917, 1.19698", \
            "0.0474279, 0.0556399, 0.0749211, 0.114932, 0.207543, 0.466905, 1.19699", \
            "0.0478055, 0.0560189, 0.075248, 0.115076, 0.207542, 0.466954, 1.19704");
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power ("energy_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133516, 0.00356533, 0.00952062, 0.0254232, 0.0678884, 0.181284");
          values ("0.0274502, 0.027507, 0.027624, 0.0278182, 0.0280305, 0.0281791, 0.0282584", \
            "0.0273545, 0.0274114, 0.0275288, 0.0277233, 0.0279365, 0.0280797, 0.0281417", \
            "0.0272236, 0.0272801, 0.0273967, 0.0275895, 0.0278041, 0.0279456, 0.028017", \
            "0.027059, 0.0271143, 0.0272258, 0.0274067, 0.0276174, 0.0277694, 0.0278486", \
            "0.0268268, 0.0268752, 0.0269701, 0.0271227, 0.0273222, 0.0274994, 0.0276036", \
            "0.0266166, 0.0266537, 0.0267279, 0.0268506, 0.0270278, 0.0272247, 0.0273682", \
            "0.0267706, 0.0267928, 0.0268421, 0.0269318, 0.0270756, 0.0272707, 0.0274515");
        }
        fall_power ("energy_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133516, 0.00356533, 0.00952062, 0.0254232, 0.0678884, 0.181284");
          values ("0.0247853, 0.0248612, 0.0250217, 0.0252931, 0.0255677, 0.0257439, 0.0258245", \
            "0.0246901, 0.0247624, 0.0249206, 0.0251927, 0.0254669, 0.0256328, 0.025706", \
            "0.0245735, 0.0246398, 0.0247929, 0.0250642, 0.0253398, 0.025504, 0.0255831", \
            "0.0244312, 0.0244905, 0.0246337, 0.024895, 0.0251729, 0.0253438, 0.025427", \
            "0.0242682, 0.0243176, 0.0244383, 0.0246694, 0.0249492, 0.0251489, 0.0252499", \
            "0.0241591, 0.0241882, 0.024269, 0.02445, 0.0247214, 0.0249671, 0.0251118", \
            "0.0244905, 0.0244935, 0.0245231, 0.0246315, 0.0248537, 0.0251205, 0.0253173");
        }
      }
      internal_power () {
        related_pin : "GATE";
        rise_power ("energy_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133516, 0.00356533, 0.00952062, 0.0254232, 0.0678884, 0.181284");
          values ("0.0360468, 0.0361003, 0.0362031, 0.0363544, 0.0365105, 0.0366532, 0.036779", \
            "0.0359961, 0.0360494, 0.0361527, 0.036304, 0.0364588, 0.0365941, 0.036658", \
            "0.0359137, 0.0359669, 0.0360706, 0.0362229, 0.0363774, 0.036503, 0.0365964", \
            "0.0357929, 0.0358464, 0.0359507, 0.0361056, 0.0362628, 0.0363807, 0.0365085", \
            "0.0358326, 0.0358865, 0.0359925, 0.0361511, 0.0363136, 0.0364256, 0.0365167", \
            "0.0361046, 0.0361589, 0.0362659, 0.0364269, 0.0365929, 0.0367115, 0.0367856", \
            "0.0366986, 0.036753, 0.0368602, 0.037021, 0.037184, 0.0373072, 0.0373855");
        }
        fall_power ("energy_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133516, 0.00356533, 0.00952062, 0.0254232, 0.0678884, 0.181284");
          values ("0.0342026, 0.0342996, 0.0344815, 0.034731, 0.0349413, 0.0350763, 0.0351606", \
            "0.0342046, 0.034297, 0.0344761, 0.0347272, 0.0349365, 0.035065, 0.0350952", \
            "0.0341968, 0.034282, 0.034457, 0.0347116, 0.0349204, 0.0350415, 0.0351015", \
            "0.0340725, 0.034151, 0.0343222, 0.0345827, 0.034796, 0.0349107, 0.0350032", \
            "0.0338627, 0.0339379, 0.0341052, 0.0343677, 0.0345945, 0.0347051, 0.0347695", \
            "0.0337212, 0.0337929, 0.0339516, 0.0342063, 0.0344456, 0.0345726, 0.0346312", \
            "0.0339503, 0.0340146, 0.0341578, 0.0343935, 0.0346412, 0.0347967, 0.0348704");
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
