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
    cell_leakage_power : 0.0374108;
    leakage_power () {
      when : "!D&!GATE&!Q";
      value : 0.0342233;
    }
    leakage_power () {
      when : "!D&!GATE&Q";
      value : 0.0451598;
    }
    leakage_power () {
      when : "!D&GATE&!Q";
      value : 0.0309565;
    }
    leakage_power () {
      when : "D&!GATE&!Q";
      value : 0.0389598;
    }
    leakage_power () {
      when : "D&!GATE&Q";
      value : 0.0392851;
    }
    leakage_power () {
      when : "D&GATE&Q";
      value : 0.0358806;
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
      capacitance : 0.00287011;
      rise_capacitance : 0.00286871;
      fall_capacitance : 0.00287011;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      internal_power () {
        when : "!GATE";
        rise_power ("energy_7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values ("0.00754215, 0.0074191, 0.00723263, 0.00703184, 0.00692162, 0.00699032, 0.00746075");
        }
        fall_power ("energy_7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values ("0.00754615, 0.00738092, 0.00717496, 0.00699972, 0.00691682, 0.00700096, 0.00746217");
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
          values ("0.158936, 0.394222, 0.746273", \
            "0.0726074, 0.263883, 0.604199", \
            "0.0306966, 0.156803, 0.430062");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : hold_falling;
        rise_constraint ("constraint_3x3") {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("-0.00384521, -0.176501, -0.35588", \
            "0.209436, 0.0452433, -0.135811", \
            "0.484371, 0.322717, 0.145015");
        }
        fall_constraint ("constraint_3x3") {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("-0.108362, -0.337724, -0.64954", \
            "0.0558309, -0.164221, -0.457597", \
            "0.273767, 0.0562541, -0.233769");
        }
      }
    }
    pin ("GATE") {
      direction : input;
      clock : true;
      capacitance : 0.00297914;
      rise_capacitance : 0.0029741;
      fall_capacitance : 0.00297914;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      internal_power () {
        rise_power ("energy_7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values ("0.0164248, 0.0163275, 0.0161344, 0.0157815, 0.0154426, 0.0153313, 0.0156798");
        }
        fall_power ("energy_7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values ("0.015759, 0.0156077, 0.0153821, 0.0151027, 0.014794, 0.0146769, 0.0149801");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : min_pulse_width;
        rise_constraint ("width_3") {
          index_1 ("0.01, 0.5, 1.5");
          values ("0.191203, 0.833333, 2.5");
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
          values ("0.186182, 0.197443, 0.223137, 0.280341, 0.408989, 0.735088, 1.6036", \
            "0.191496, 0.202756, 0.228451, 0.285659, 0.414339, 0.74055, 1.608", \
            "0.203799, 0.215058, 0.240747, 0.297947, 0.426646, 0.752983, 1.62097", \
            "0.232203, 0.243453, 0.269112, 0.326248, 0.45495, 0.781398, 1.64973", \
            "0.293439, 0.304663, 0.330248, 0.387256, 0.515928, 0.842553, 1.71132", \
            "0.401575, 0.413854, 0.441257, 0.500383, 0.630093, 0.956837, 1.82578", \
            "0.564207, 0.579159, 0.611341, 0.6768, 0.811063, 1.13911, 2.00833");
        }
        rise_transition ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133516, 0.00356533, 0.00952062, 0.0254232, 0.0678884, 0.181284");
          values ("0.045309, 0.0552172, 0.0802738, 0.141866, 0.303121, 0.754312, 1.97525", \
            "0.0453035, 0.0552194, 0.0802715, 0.141867, 0.303131, 0.754323, 1.97527", \
            "0.0453177, 0.0552239, 0.0802754, 0.141878, 0.303129, 0.75432, 1.9753", \
            "0.0453163, 0.0552291, 0.0803013, 0.141914, 0.303151, 0.754319, 1.9753", \
            "0.0455121, 0.0554235, 0.0804787, 0.142051, 0.3032, 0.754326, 1.97528", \
            "0.0510187, 0.0610496, 0.0859734, 0.146314, 0.304791, 0.754423, 1.97534", \
            "0.0646551, 0.0751544, 0.100373, 0.158997, 0.311881, 0.756535, 1.97568");
        }
        cell_fall ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133516, 0.00356533, 0.00952062, 0.0254232, 0.0678884, 0.181284");
          values ("0.234902, 0.246516, 0.272116, 0.324466, 0.423193, 0.639365, 1.19382", \
            "0.240976, 0.252593, 0.278195, 0.33055, 0.429304, 0.645582, 1.19913", \
            "0.255426, 0.267039, 0.292635, 0.344995, 0.443772, 0.6602, 1.21397", \
            "0.289331, 0.300934, 0.326498, 0.378831, 0.477649, 0.694178, 1.2484", \
            "0.367424, 0.378985, 0.40446, 0.456724, 0.555646, 0.772347, 1.32698", \
            "0.533615, 0.545644, 0.571822, 0.624731, 0.724116, 0.941146, 1.49604", \
            "0.821699, 0.836042, 0.866877, 0.927597, 1.03511, 1.25722, 1.81272");
        }
        fall_transition ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133516, 0.00356533, 0.00952062, 0.0254232, 0.0678884, 0.181284");
          values ("0.0483204, 0.0565236, 0.0762766, 0.11747, 0.209685, 0.467502, 1.19696", \
            "0.0483244, 0.0565151, 0.0762681, 0.117472, 0.209683, 0.46752, 1.19701", \
            "0.048313, 0.0565189, 0.0762825, 0.117476, 0.209679, 0.467514, 1.19703", \
            "0.0483215, 0.056531, 0.076315, 0.117528, 0.209704, 0.467517, 1.19699", \
            "0.0484625, 0.0566877, 0.0764997, 0.117741, 0.209813, 0.46752, 1.197", \
            "0.052112, 0.0602085, 0.0795352, 0.119683, 0.210602, 0.467708, 1.19705", \
            "0.0659779, 0.0749046, 0.095944, 0.136978, 0.224432, 0.474167, 1.19781");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133516, 0.00356533, 0.00952062, 0.0254232, 0.0678884, 0.181284");
          values ("0.253456, 0.264692, 0.290303, 0.347172, 0.475662, 0.801948, 1.67098", \
            "0.258788, 0.270026, 0.295637, 0.352506, 0.481017, 0.807404, 1.67559", \
            "0.271255, 0.282492, 0.308106, 0.364978, 0.493501, 0.819961, 1.68861", \
            "0.300437, 0.311676, 0.337295, 0.394179, 0.522719, 0.849167, 1.71804", \
            "0.358055, 0.369297, 0.394925, 0.451825, 0.580397, 0.906852, 1.77589", \
            "0.444316, 0.455563, 0.481201, 0.538109, 0.666692, 0.9932, 1.86219", \
            "0.561889, 0.573141, 0.598788, 0.655693, 0.784273, 1.11078, 1.97974");
        }
        rise_transition ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133516, 0.00356533, 0.00952062, 0.0254232, 0.0678884, 0.181284");
          values ("0.0453704, 0.0552946, 0.0802728, 0.141898, 0.30323, 0.754321, 1.97531", \
            "0.045369, 0.0552893, 0.0802783, 0.141902, 0.30323, 0.754329, 1.97533", \
            "0.0453664, 0.0552947, 0.0802658, 0.141892, 0.303225, 0.754331, 1.9753", \
            "0.0453499, 0.0552863, 0.0802702, 0.141884, 0.303219, 0.75434, 1.97534", \
            "0.0453549, 0.0552872, 0.0802525, 0.141864, 0.303213, 0.754335, 1.97531", \
            "0.0453466, 0.0552853, 0.0802494, 0.141849, 0.303201, 0.754339, 1.97534", \
            "0.0453646, 0.0552864, 0.0802608, 0.141859, 0.303216, 0.754334, 1.97533");
        }
        cell_fall ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133516, 0.00356533, 0.00952062, 0.0254232, 0.0678884, 0.181284");
          values ("0.264303, 0.275881, 0.301303, 0.352398, 0.449716, 0.665529, 1.2202", \
            "0.270417, 0.281998, 0.307424, 0.35852, 0.455841, 0.671765, 1.22553", \
            "0.284181, 0.295767, 0.321204, 0.372298, 0.469593, 0.685608, 1.23994", \
            "0.314637, 0.326226, 0.351672, 0.402767, 0.50002, 0.716019, 1.2705", \
            "0.372667, 0.384251, 0.40968, 0.460749, 0.557979, 0.773974, 1.32869", \
            "0.460939, 0.472521, 0.497944, 0.549006, 0.646287, 0.862337, 1.41708", \
            "0.584966, 0.596546, 0.621951, 0.672983, 0.770265, 0.986447, 1.54127");
        }
        fall_transition ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133516, 0.00356533, 0.00952062, 0.0254232, 0.0678884, 0.181284");
          values ("0.0472042, 0.0554172, 0.0747513, 0.115066, 0.20784, 0.466994, 1.19695", \
            "0.047208, 0.0554229, 0.0747482, 0.115037, 0.207813, 0.466998, 1.197", \
            "0.0472389, 0.0554434, 0.0747513, 0.114994, 0.207768, 0.466983, 1.19696", \
            "0.0472557, 0.0554681, 0.0747462, 0.114918, 0.20768, 0.466953, 1.19699", \
            "0.0472565, 0.0554625, 0.074743, 0.114834, 0.20756, 0.466921, 1.19698", \
            "0.0474204, 0.0556361, 0.0749146, 0.114932, 0.207554, 0.46691, 1.19699", \
            "0.0478032, 0.0560172, 0.0752417, 0.115078, 0.207555, 0.46696, 1.19704");
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power ("energy_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133516, 0.00356533, 0.00952062, 0.0254232, 0.0678884, 0.181284");
          values ("0.0274534, 0.0275102, 0.0276272, 0.0278215, 0.0280337, 0.0281823, 0.0282634", \
            "0.0273577, 0.0274146, 0.027532, 0.0277265, 0.0279398, 0.0280829, 0.0281452", \
            "0.0272268, 0.0272834, 0.0273999, 0.0275928, 0.0278074, 0.0279488, 0.0280202", \
            "0.0270622, 0.0271175, 0.027229, 0.0274099, 0.0276209, 0.0277726, 0.0278518", \
            "0.02683, 0.0268783, 0.0269732, 0.0271259, 0.0273255, 0.0275026, 0.0276067", \
            "0.0266197, 0.0266567, 0.026731, 0.0268537, 0.0270312, 0.0272278, 0.0273713", \
            "0.0267736, 0.0267958, 0.0268451, 0.0269348, 0.0270786, 0.0272737, 0.0274544");
        }
        fall_power ("energy_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133516, 0.00356533, 0.00952062, 0.0254232, 0.0678884, 0.181284");
          values ("0.0247802, 0.0248561, 0.0250166, 0.025288, 0.0255625, 0.025739, 0.0258199", \
            "0.024685, 0.0247574, 0.0249155, 0.0251877, 0.0254619, 0.0256278, 0.0257012", \
            "0.0245684, 0.0246347, 0.0247878, 0.0250591, 0.0253348, 0.025499, 0.0255783", \
            "0.0244261, 0.0244854, 0.0246286, 0.0248899, 0.0251678, 0.0253388, 0.0254223", \
            "0.0242631, 0.0243125, 0.0244332, 0.0246643, 0.0249441, 0.0251439, 0.025245", \
            "0.024154, 0.024183, 0.0242639, 0.0244449, 0.0247164, 0.0249621, 0.025107", \
            "0.0244854, 0.0244883, 0.024518, 0.0246264, 0.0248486, 0.0251155, 0.0253128");
        }
      }
      internal_power () {
        related_pin : "GATE";
        rise_power ("energy_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133516, 0.00356533, 0.00952062, 0.0254232, 0.0678884, 0.181284");
          values ("0.0360544, 0.0361078, 0.0362106, 0.036362, 0.0365184, 0.0366603, 0.036785", \
            "0.0360041, 0.0360575, 0.0361607, 0.0363122, 0.0364672, 0.0366019, 0.0366636", \
            "0.0359229, 0.0359761, 0.0360798, 0.0362322, 0.0363871, 0.0365126, 0.0366057", \
            "0.0358041, 0.0358575, 0.035962, 0.036117, 0.0362744, 0.036392, 0.036519", \
            "0.0358448, 0.0358987, 0.0360047, 0.0361635, 0.0363264, 0.0364386, 0.0365287", \
            "0.0361131, 0.0361675, 0.0362744, 0.0364356, 0.036602, 0.0367205, 0.0367942", \
            "0.0367026, 0.036757, 0.0368643, 0.0370252, 0.0371885, 0.0373106, 0.0373891");
        }
        fall_power ("energy_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133516, 0.00356533, 0.00952062, 0.0254232, 0.0678884, 0.181284");
          values ("0.0342227, 0.03432, 0.0345028, 0.0347546, 0.0349665, 0.0351013, 0.0351852", \
            "0.0342225, 0.0343152, 0.0344952, 0.0347485, 0.0349596, 0.0350878, 0.0351182", \
            "0.0342076, 0.034293, 0.0344687, 0.0347254, 0.0349362, 0.0350571, 0.0351174", \
            "0.034062, 0.0341406, 0.0343123, 0.0345744, 0.0347897, 0.0349047, 0.0349974", \
            "0.0338216, 0.0338969, 0.0340644, 0.0343275, 0.0345557, 0.0346673, 0.0347322", \
            "0.0336626, 0.0337343, 0.033893, 0.0341478, 0.0343877, 0.0345156, 0.0345756", \
            "0.0338887, 0.033953, 0.0340962, 0.0343318, 0.0345797, 0.0347357, 0.0348109");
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
