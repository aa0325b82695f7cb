/* rlg12t__ff_n40C_1v95: written by the relatchgen characteriser (python3 -m char) from ngspice runs
   on the netlists of signoff extract. Remake it with make lib; do not edit it.
   Setup, hold and min_pulse_width hold where Q does what D asks with full swing. An edge that Q
   must make ends within 10% of VDD of its new rail, and its 50% point comes no more than 10% of
   its delay later than the same edge far from the closing GATE edge (for min_pulse_width, than
   after a wide GATE pulse). Where Q must stand, it stays within 10% of VDD of its rail. This is
   the full-pulse criterion of the feedback length study (90% swing, or within 10% of VDD of the
   rail) for a latch, whose output has no pulse to keep whole, so the pulse's width becomes a bound
   on how late the edge may come. */
library ("rlg12t__ff_n40C_1v95") {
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
  nom_voltage : 1.95;
  nom_temperature : -40;
  operating_conditions ("ff_n40C_1v95") {
    process : 1;
    voltage : 1.95;
    temperature : -40;
  }
  default_operating_conditions : "ff_n40C_1v95";
  voltage_map (VPWR, 1.95);
  voltage_map (VGND, 0);
  voltage_map (VPB, 1.95);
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
    cell_leakage_power : 0.0172928;
    leakage_power () {
      when : "!A";
      value : 4.00107e-05;
    }
    leakage_power () {
      when : "A";
      value : 0.0345456;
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
      capacitance : 0.0112353;
      rise_capacitance : 0.0112353;
      fall_capacitance : 0.0112347;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Y") {
      direction : output;
      function : "(!A)";
      max_capacitance : 0.725137;
      max_transition : 1.33243;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.002, 0.00534066, 0.0142613, 0.0380825, 0.101693, 0.271553, 0.725137");
          values ("0.0176457, 0.0222901, 0.0341817, 0.0646713, 0.144493, 0.356501, 0.922568", \
            "0.0229106, 0.0273328, 0.0390196, 0.0695885, 0.149719, 0.361989, 0.92742", \
            "0.0336893, 0.0394926, 0.0514939, 0.0817278, 0.161945, 0.374598, 0.940627", \
            "0.0508088, 0.0595812, 0.0775774, 0.111211, 0.190921, 0.403654, 0.970208", \
            "0.079819, 0.0928225, 0.120056, 0.170639, 0.259511, 0.471417, 1.03804", \
            "0.134115, 0.1522, 0.191424, 0.267462, 0.40027, 0.630028, 1.19516", \
            "0.244248, 0.268514, 0.322291, 0.430771, 0.630252, 0.967417, 1.56096");
        }
        rise_transition ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.002, 0.00534066, 0.0142613, 0.0380825, 0.101693, 0.271553, 0.725137");
          values ("0.0129547, 0.0188883, 0.0347241, 0.0769896, 0.189831, 0.491134, 1.29573", \
            "0.0136043, 0.0189045, 0.0347231, 0.0769876, 0.189831, 0.491138, 1.29573", \
            "0.0203044, 0.0241016, 0.0367184, 0.0769885, 0.189829, 0.491123, 1.2957", \
            "0.0313984, 0.0375664, 0.050658, 0.0828661, 0.189833, 0.491126, 1.2957", \
            "0.0498874, 0.0594427, 0.0788247, 0.114812, 0.202323, 0.491145, 1.29573", \
            "0.0813125, 0.0949015, 0.124565, 0.179537, 0.273981, 0.513906, 1.29573", \
            "0.144592, 0.161156, 0.200688, 0.283285, 0.427892, 0.669018, 1.33243");
        }
        cell_fall ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.002, 0.00534066, 0.0142613, 0.0380825, 0.101693, 0.271553, 0.725137");
          values ("0.0104303, 0.0125375, 0.017884, 0.0316358, 0.0678624, 0.16422, 0.422152", \
            "0.0133756, 0.0161913, 0.0219422, 0.0357666, 0.0720859, 0.168563, 0.426308", \
            "0.0159648, 0.0202798, 0.0291704, 0.0455679, 0.0818725, 0.178467, 0.436008", \
            "0.0160557, 0.0226343, 0.0362383, 0.0614236, 0.104881, 0.201249, 0.458863", \
            "0.0078888, 0.0177505, 0.0383197, 0.0767751, 0.143179, 0.254575, 0.511558", \
            "-0.0226829, -0.00803542, 0.0225749, 0.0804286, 0.18167, 0.350541, 0.634513", \
            "-0.109512, -0.0881981, -0.0430674, 0.0427948, 0.194983, 0.452348, 0.875237");
        }
        fall_transition ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.002, 0.00534066, 0.0142613, 0.0380825, 0.101693, 0.271553, 0.725137");
          values ("0.00548868, 0.00789897, 0.0145527, 0.0323398, 0.079828, 0.206629, 0.545303", \
            "0.00820128, 0.0100723, 0.0154125, 0.0323396, 0.0798191, 0.206616, 0.545288", \
            "0.013399, 0.0162687, 0.0222778, 0.0356908, 0.0798256, 0.206652, 0.545295", \
            "0.0224824, 0.0268767, 0.0358124, 0.0524994, 0.0880447, 0.206623, 0.545246", \
            "0.0382691, 0.0449083, 0.05861, 0.0837902, 0.127501, 0.223231, 0.545266", \
            "0.0684366, 0.0778305, 0.0978017, 0.135911, 0.202042, 0.313085, 0.575123", \
            "0.130607, 0.143135, 0.17096, 0.225948, 0.325655, 0.493504, 0.772168");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.002, 0.00534066, 0.0142613, 0.0380825, 0.101693, 0.271553, 0.725137");
          values ("0.0133355, 0.0140951, 0.0152993, 0.0164885, 0.0171885, 0.0176116, 0.0175899", \
            "0.0125125, 0.0129912, 0.0139553, 0.0153583, 0.016575, 0.0170869, 0.0176282", \
            "0.0122654, 0.0124777, 0.0130033, 0.0140657, 0.015531, 0.0166397, 0.0167005", \
            "0.0128851, 0.0128539, 0.0129189, 0.0133287, 0.0143572, 0.0157659, 0.0166197", \
            "0.0154587, 0.0150889, 0.0145565, 0.0140655, 0.0140368, 0.014828, 0.0160121", \
            "0.0232889, 0.0221955, 0.0205154, 0.0184792, 0.0165361, 0.0154194, 0.0155831", \
            "0.0448256, 0.0423549, 0.0381407, 0.0327574, 0.0270086, 0.021685, 0.0181153");
        }
        fall_power ("energy_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.002, 0.00534066, 0.0142613, 0.0380825, 0.101693, 0.271553, 0.725137");
          values ("0.0142876, 0.0149651, 0.0158219, 0.0164368, 0.0166355, 0.0169801, 0.0170808", \
            "0.0128215, 0.0135496, 0.0147129, 0.0158301, 0.0164504, 0.0165029, 0.0168685", \
            "0.0116739, 0.012194, 0.0132797, 0.0147632, 0.0159284, 0.0164493, 0.0155434", \
            "0.0115217, 0.0116841, 0.012226, 0.0134604, 0.0150033, 0.0160447, 0.016323", \
            "0.0135228, 0.013154, 0.0128153, 0.0129781, 0.0140366, 0.0153656, 0.0161154", \
            "0.02124, 0.0199021, 0.0178266, 0.0157831, 0.014774, 0.015129, 0.0159072", \
            "0.0431223, 0.0404516, 0.0354306, 0.0285055, 0.0222511, 0.0184746, 0.0171088");
        }
      }
    }
  }
  cell ("rlg12t__dlxtp_1") {
    area : 28.152;
    cell_footprint : "rlg12t__dlxtp";
    cell_leakage_power : 0.0287341;
    leakage_power () {
      when : "!D&!GATE&!Q";
      value : 0.0259481;
    }
    leakage_power () {
      when : "!D&!GATE&Q";
      value : 0.0174593;
    }
    leakage_power () {
      when : "!D&GATE&!Q";
      value : 0.0259407;
    }
    leakage_power () {
      when : "D&!GATE&!Q";
      value : 0.0432129;
    }
    leakage_power () {
      when : "D&!GATE&Q";
      value : 0.034713;
    }
    leakage_power () {
      when : "D&GATE&Q";
      value : 0.0251303;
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
      capacitance : 0.0029713;
      rise_capacitance : 0.00297089;
      fall_capacitance : 0.0029713;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      internal_power () {
        when : "!GATE";
        rise_power ("energy_7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values ("0.01018, 0.00988327, 0.00953604, 0.00932655, 0.00955724, 0.0109675, 0.0156547");
        }
        fall_power ("energy_7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values ("0.00990327, 0.00958575, 0.00939022, 0.00940765, 0.00986298, 0.0114454, 0.0160749");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : setup_falling;
        rise_constraint ("constraint_3x3") {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("0, 0.0778646, 0.0778646", \
            "-0.14388, -0.0778646, -0.0711589", \
            "-0.311523, -0.255664, -0.247282");
        }
        fall_constraint ("constraint_3x3") {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("0.0717773, 0.24528, 0.453158", \
            "-0.0424805, 0.120866, 0.323714", \
            "-0.186654, -0.025, 0.176172");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : hold_falling;
        rise_constraint ("constraint_3x3") {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("0.00938721, -0.0600138, -0.0432495", \
            "0.158346, 0.0931763, 0.101558", \
            "0.332694, 0.272603, 0.275956");
        }
        fall_constraint ("constraint_3x3") {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("-0.0284546, -0.189262, -0.377022", \
            "0.0984985, -0.0614624, -0.249223", \
            "0.251054, 0.0894002, -0.0983602");
        }
      }
    }
    pin ("GATE") {
      direction : input;
      clock : true;
      capacitance : 0.00309412;
      rise_capacitance : 0.00309412;
      fall_capacitance : 0.00309406;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      internal_power () {
        rise_power ("energy_7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values ("0.0222083, 0.0219034, 0.0213773, 0.0209317, 0.0209586, 0.0221528, 0.0265107");
        }
        fall_power ("energy_7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values ("0.0212968, 0.0209175, 0.0205552, 0.0202901, 0.0204956, 0.0218368, 0.0260794");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : min_pulse_width;
        rise_constraint ("width_3") {
          index_1 ("0.01, 0.5, 1.5");
          values ("0.0803141, 0.833333, 2.5");
        }
      }
    }
    pin ("Q") {
      direction : output;
      function : "IQ";
      max_capacitance : 0.181284;
      max_transition : 1.2989;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133516, 0.00356533, 0.00952062, 0.0254232, 0.0678884, 0.181284");
          values ("0.0810738, 0.0870609, 0.101098, 0.134257, 0.215454, 0.427927, 0.994748", \
            "0.0850956, 0.0910826, 0.105118, 0.138267, 0.219475, 0.432076, 0.998326", \
            "0.0944896, 0.100474, 0.114496, 0.1476, 0.228786, 0.441466, 1.0079", \
            "0.113362, 0.119359, 0.13336, 0.166379, 0.247503, 0.460314, 1.02687", \
            "0.140144, 0.146736, 0.161624, 0.195409, 0.276741, 0.489546, 1.05647", \
            "0.163674, 0.171922, 0.189521, 0.22583, 0.307871, 0.520772, 1.08772", \
            "0.155426, 0.166235, 0.18925, 0.233336, 0.318809, 0.531283, 1.09828");
        }
        rise_transition ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133516, 0.00356533, 0.00952062, 0.0254232, 0.0678884, 0.181284");
          values ("0.0224105, 0.0282107, 0.0435025, 0.0838813, 0.193647, 0.493806, 1.29839", \
            "0.0223753, 0.0282264, 0.0434864, 0.083877, 0.193642, 0.493817, 1.29839", \
            "0.0224058, 0.0282147, 0.0435068, 0.0838873, 0.193652, 0.493803, 1.29839", \
            "0.0227419, 0.0285524, 0.0437158, 0.0839931, 0.193671, 0.493814, 1.29837", \
            "0.0261689, 0.0318672, 0.0465941, 0.0858011, 0.194202, 0.493816, 1.29838", \
            "0.0343841, 0.0404379, 0.0547214, 0.0910905, 0.195938, 0.494274, 1.29844", \
            "0.0474048, 0.0553058, 0.0720867, 0.106394, 0.201807, 0.494853, 1.2989");
        }
        cell_fall ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133516, 0.00356533, 0.00952062, 0.0254232, 0.0678884, 0.181284");
          values ("0.11151, 0.118391, 0.133039, 0.161108, 0.21101, 0.315019, 0.573572", \
            "0.116543, 0.123424, 0.138072, 0.166142, 0.216077, 0.320105, 0.577932", \
            "0.128796, 0.135674, 0.150301, 0.178361, 0.228319, 0.332432, 0.590695", \
            "0.157908, 0.164769, 0.17936, 0.207403, 0.257416, 0.361625, 0.620405", \
            "0.219929, 0.227314, 0.242814, 0.271722, 0.322203, 0.426661, 0.685623", \
            "0.322972, 0.332291, 0.351604, 0.386114, 0.44137, 0.548683, 0.808033", \
            "0.49104, 0.503333, 0.529123, 0.574838, 0.641899, 0.757649, 1.01937");
        }
        fall_transition ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133516, 0.00356533, 0.00952062, 0.0254232, 0.0678884, 0.181284");
          values ("0.0288223, 0.0334629, 0.0434979, 0.062471, 0.103966, 0.219154, 0.549715", \
            "0.0288223, 0.0334643, 0.0435016, 0.0624709, 0.10397, 0.219175, 0.549686", \
            "0.028814, 0.0334596, 0.0435254, 0.0625027, 0.103972, 0.219194, 0.549641", \
            "0.0289213, 0.0335788, 0.0436602, 0.0626231, 0.104027, 0.219197, 0.549711", \
            "0.0330455, 0.0375962, 0.0471979, 0.0649141, 0.104969, 0.219468, 0.549688", \
            "0.0456723, 0.0508915, 0.0612895, 0.0779052, 0.113908, 0.22368, 0.550395", \
            "0.0644681, 0.0721397, 0.08659, 0.105231, 0.13656, 0.236721, 0.554505");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133516, 0.00356533, 0.00952062, 0.0254232, 0.0678884, 0.181284");
          values ("0.113244, 0.119224, 0.133223, 0.166208, 0.247296, 0.459958, 1.02757", \
            "0.117318, 0.123299, 0.137299, 0.170283, 0.251388, 0.464218, 1.03129", \
            "0.126753, 0.132734, 0.146735, 0.179725, 0.260833, 0.473546, 1.03985", \
            "0.141507, 0.147489, 0.161494, 0.194492, 0.27562, 0.488542, 1.05635", \
            "0.15642, 0.162404, 0.176411, 0.209415, 0.29054, 0.503402, 1.07092", \
            "0.161185, 0.167172, 0.181184, 0.214191, 0.295307, 0.508123, 1.0756", \
            "0.127242, 0.133231, 0.147243, 0.180243, 0.261342, 0.474119, 1.04139");
        }
        rise_transition ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133516, 0.00356533, 0.00952062, 0.0254232, 0.0678884, 0.181284");
          values ("0.0225384, 0.028353, 0.043563, 0.0839229, 0.193684, 0.493802, 1.29835", \
            "0.0225243, 0.0283455, 0.0435507, 0.0839141, 0.193686, 0.493806, 1.29835", \
            "0.0225385, 0.0283296, 0.0435578, 0.0839129, 0.193684, 0.49381, 1.29838", \
            "0.022495, 0.0283603, 0.0435439, 0.0839165, 0.193684, 0.493814, 1.29834", \
            "0.0224982, 0.0283569, 0.043538, 0.0839137, 0.193676, 0.493806, 1.29839", \
            "0.0225069, 0.0283745, 0.043551, 0.08392, 0.193684, 0.493803, 1.29836", \
            "0.0225554, 0.0283972, 0.0435759, 0.0839339, 0.193692, 0.493812, 1.29838");
        }
        cell_fall ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133516, 0.00356533, 0.00952062, 0.0254232, 0.0678884, 0.181284");
          values ("0.119548, 0.126067, 0.140006, 0.166639, 0.215377, 0.318997, 0.57836", \
            "0.123596, 0.13012, 0.144058, 0.17069, 0.219433, 0.323158, 0.581976", \
            "0.132827, 0.139347, 0.153281, 0.179907, 0.228642, 0.332231, 0.590265", \
            "0.147645, 0.154145, 0.168053, 0.194664, 0.24341, 0.3472, 0.606635", \
            "0.163214, 0.169708, 0.183599, 0.210203, 0.258976, 0.362753, 0.621812", \
            "0.170445, 0.176914, 0.190766, 0.217332, 0.266105, 0.369905, 0.62904", \
            "0.144022, 0.150702, 0.164877, 0.191719, 0.240675, 0.344612, 0.603771");
        }
        fall_transition ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133516, 0.00356533, 0.00952062, 0.0254232, 0.0678884, 0.181284");
          values ("0.025904, 0.0305779, 0.0404853, 0.0595258, 0.102159, 0.21861, 0.549612", \
            "0.0258949, 0.0305736, 0.0404797, 0.0595124, 0.102145, 0.218604, 0.549552", \
            "0.0258766, 0.0305607, 0.0404705, 0.0594935, 0.102129, 0.218601, 0.549562", \
            "0.0258539, 0.0305285, 0.0404375, 0.059467, 0.102091, 0.218579, 0.549598", \
            "0.0258597, 0.0305571, 0.0404877, 0.0594945, 0.102117, 0.218605, 0.549644", \
            "0.0259636, 0.030656, 0.0405694, 0.0595226, 0.102086, 0.218561, 0.549583", \
            "0.0275522, 0.0322004, 0.0418914, 0.06033, 0.102449, 0.218715, 0.549651");
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power ("energy_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133516, 0.00356533, 0.00952062, 0.0254232, 0.0678884, 0.181284");
          values ("0.0393995, 0.0394736, 0.0396446, 0.0399597, 0.0403448, 0.0406537, 0.0409192", \
            "0.0392057, 0.0392796, 0.0394496, 0.0397614, 0.040144, 0.0404329, 0.0404888", \
            "0.0389871, 0.0390597, 0.0392235, 0.0395155, 0.0398848, 0.0401906, 0.0403788", \
            "0.0387034, 0.0387622, 0.0388957, 0.0391385, 0.039479, 0.0398158, 0.0400777", \
            "0.0386043, 0.0386366, 0.0387222, 0.0389028, 0.0391946, 0.0395511, 0.039879", \
            "0.0394351, 0.0394329, 0.0394565, 0.0395545, 0.0397684, 0.0400975, 0.040459", \
            "0.0430125, 0.0429557, 0.0428898, 0.0428679, 0.0429584, 0.0431996, 0.0435467");
        }
        fall_power ("energy_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133516, 0.00356533, 0.00952062, 0.0254232, 0.0678884, 0.181284");
          values ("0.0363928, 0.0364343, 0.0365962, 0.0369368, 0.0372946, 0.0375792, 0.037746", \
            "0.0361606, 0.0362015, 0.0363626, 0.036703, 0.0370649, 0.0373097, 0.0374866", \
            "0.035916, 0.0359548, 0.0361079, 0.036438, 0.0368021, 0.037043, 0.0371875", \
            "0.0357267, 0.0357533, 0.0358762, 0.03617, 0.0365422, 0.0368109, 0.0369531", \
            "0.0360014, 0.0359779, 0.036016, 0.0362141, 0.036562, 0.0368791, 0.0370879", \
            "0.0376729, 0.0375446, 0.0374255, 0.037454, 0.0376928, 0.0380105, 0.0382529", \
            "0.0426327, 0.0423417, 0.0419371, 0.0416678, 0.0416864, 0.0419147, 0.0421573");
        }
      }
      internal_power () {
        related_pin : "GATE";
        rise_power ("energy_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133516, 0.00356533, 0.00952062, 0.0254232, 0.0678884, 0.181284");
          values ("0.051174, 0.0512392, 0.0513847, 0.0516392, 0.0519703, 0.0522895, 0.0525183", \
            "0.0509516, 0.0510172, 0.0511628, 0.0514176, 0.0517481, 0.0520292, 0.0521785", \
            "0.0505977, 0.0506632, 0.0508094, 0.0510669, 0.0514001, 0.051722, 0.0523457", \
            "0.0504417, 0.0505078, 0.0506561, 0.0509172, 0.0512521, 0.0515403, 0.0517394", \
            "0.0508064, 0.050873, 0.0510225, 0.0512865, 0.0516226, 0.0519236, 0.0521532", \
            "0.0522748, 0.0523414, 0.0524905, 0.052755, 0.0530871, 0.0533862, 0.0535603", \
            "0.0569077, 0.0569737, 0.0571205, 0.0573795, 0.057704, 0.0579945, 0.0583511");
        }
        fall_power ("energy_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133516, 0.00356533, 0.00952062, 0.0254232, 0.0678884, 0.181284");
          values ("0.0488252, 0.0489158, 0.0491487, 0.049527, 0.0498486, 0.0500774, 0.0501755", \
            "0.0485504, 0.0486409, 0.0488738, 0.0492534, 0.0495727, 0.0497297, 0.0497561", \
            "0.0479771, 0.0480669, 0.0482987, 0.0486799, 0.0490042, 0.0491842, 0.0498302", \
            "0.0473936, 0.0474806, 0.0477063, 0.0480849, 0.0484199, 0.0485942, 0.0487516", \
            "0.04724, 0.0473216, 0.0475339, 0.0479015, 0.0482502, 0.0484409, 0.0485843", \
            "0.0482221, 0.048292, 0.04848, 0.0488259, 0.0491899, 0.0494118, 0.0495874", \
            "0.0524256, 0.0524699, 0.0526151, 0.0529202, 0.0532937, 0.0535583, 0.0537425");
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
