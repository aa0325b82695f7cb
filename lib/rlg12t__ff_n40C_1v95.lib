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
    area : 26.2752;
    cell_footprint : "rlg12t__dlxtp";
    cell_leakage_power : 0.0287334;
    leakage_power () {
      when : "!D&!GATE&!Q";
      value : 0.0259472;
    }
    leakage_power () {
      when : "!D&!GATE&Q";
      value : 0.0174584;
    }
    leakage_power () {
      when : "!D&GATE&!Q";
      value : 0.0259406;
    }
    leakage_power () {
      when : "D&!GATE&!Q";
      value : 0.0432122;
    }
    leakage_power () {
      when : "D&!GATE&Q";
      value : 0.0347122;
    }
    leakage_power () {
      when : "D&GATE&Q";
      value : 0.02513;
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
      capacitance : 0.0029709;
      rise_capacitance : 0.00297048;
      fall_capacitance : 0.0029709;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      internal_power () {
        when : "!GATE";
        rise_power ("energy_7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values ("0.0101812, 0.00988312, 0.00953542, 0.00932675, 0.00955921, 0.0109746, 0.0156716");
        }
        fall_power ("energy_7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values ("0.00985091, 0.00953431, 0.00934061, 0.00935983, 0.00981732, 0.0114034, 0.0160409");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : setup_falling;
        rise_constraint ("constraint_3x3") {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("-0.00307617, 0.0730957, 0.0697428", \
            "-0.147803, -0.0843262, -0.0809733", \
            "-0.315446, -0.263818, -0.257113");
        }
        fall_constraint ("constraint_3x3") {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("0.0687012, 0.240511, 0.446712", \
            "-0.0480957, 0.114404, 0.317253", \
            "-0.195622, -0.0331217, 0.166374");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : hold_falling;
        rise_constraint ("constraint_3x3") {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("0.0122437, -0.0546183, -0.0361776", \
            "0.162895, 0.0994181, 0.109477", \
            "0.33892, 0.281368, 0.286397");
        }
        fall_constraint ("constraint_3x3") {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("-0.0252686, -0.185229, -0.371313", \
            "0.104224, -0.0557373, -0.241821", \
            "0.258455, 0.0968018, -0.0909587");
        }
      }
    }
    pin ("GATE") {
      direction : input;
      clock : true;
      capacitance : 0.00308031;
      rise_capacitance : 0.00308031;
      fall_capacitance : 0.00308027;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      internal_power () {
        rise_power ("energy_7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values ("0.0234247, 0.0231232, 0.0225858, 0.0221151, 0.0221128, 0.0232714, 0.0275655");
        }
        fall_power ("energy_7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values ("0.0225124, 0.0221324, 0.0217624, 0.021474, 0.0216532, 0.0229708, 0.0271916");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : min_pulse_width;
        rise_constraint ("width_3") {
          index_1 ("0.01, 0.5, 1.5");
          values ("0.0805339, 0.833333, 2.5");
        }
      }
    }
    pin ("Q") {
      direction : output;
      function : "IQ";
      max_capacitance : 0.181284;
      max_transition : 1.29893;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133516, 0.00356533, 0.00952062, 0.0254232, 0.0678884, 0.181284");
          values ("0.0797879, 0.0857309, 0.0996929, 0.132774, 0.213931, 0.426398, 0.993235", \
            "0.0838064, 0.0897486, 0.103709, 0.136782, 0.21795, 0.430542, 0.996842", \
            "0.0931876, 0.0991264, 0.113071, 0.146098, 0.227243, 0.439925, 1.00636", \
            "0.111903, 0.11786, 0.131789, 0.164728, 0.245813, 0.458624, 1.02522", \
            "0.138198, 0.144753, 0.159569, 0.193272, 0.274566, 0.487371, 1.05428", \
            "0.160891, 0.1691, 0.186623, 0.222814, 0.304775, 0.51767, 1.08462", \
            "0.151435, 0.162207, 0.185144, 0.229091, 0.314391, 0.526839, 1.09384");
        }
        rise_transition ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133516, 0.00356533, 0.00952062, 0.0254232, 0.0678884, 0.181284");
          values ("0.0221619, 0.0280156, 0.0432833, 0.0837345, 0.193595, 0.493801, 1.29839", \
            "0.0222048, 0.0279766, 0.0432902, 0.0837316, 0.193597, 0.493801, 1.29838", \
            "0.0222068, 0.0280063, 0.0433014, 0.0837481, 0.193603, 0.493791, 1.29839", \
            "0.022587, 0.0283607, 0.0435157, 0.0838487, 0.193623, 0.493815, 1.29838", \
            "0.0260148, 0.0316939, 0.0464107, 0.0856524, 0.194158, 0.493826, 1.29839", \
            "0.0342141, 0.0402772, 0.0545004, 0.0908818, 0.19584, 0.494277, 1.29845", \
            "0.0472582, 0.0551328, 0.0718704, 0.106107, 0.2016, 0.494839, 1.29893");
        }
        cell_fall ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133516, 0.00356533, 0.00952062, 0.0254232, 0.0678884, 0.181284");
          values ("0.109629, 0.116443, 0.130931, 0.158699, 0.208179, 0.311782, 0.570219", \
            "0.114657, 0.121471, 0.135958, 0.163726, 0.213241, 0.31686, 0.574581", \
            "0.126913, 0.133721, 0.148188, 0.175948, 0.225483, 0.329185, 0.587321", \
            "0.156026, 0.162819, 0.17725, 0.204997, 0.254588, 0.358389, 0.61707", \
            "0.217707, 0.22505, 0.240445, 0.269117, 0.319202, 0.423255, 0.6821", \
            "0.31985, 0.329148, 0.348396, 0.382711, 0.437597, 0.5445, 0.803726", \
            "0.486691, 0.498956, 0.52469, 0.570244, 0.636882, 0.752078, 1.01357");
        }
        fall_transition ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133516, 0.00356533, 0.00952062, 0.0254232, 0.0678884, 0.181284");
          values ("0.028504, 0.0330765, 0.042996, 0.061828, 0.103234, 0.218649, 0.549572", \
            "0.0285029, 0.0330776, 0.0429997, 0.0618293, 0.103238, 0.218636, 0.54958", \
            "0.0285005, 0.0330804, 0.0430182, 0.0618541, 0.103238, 0.218608, 0.549512", \
            "0.0286075, 0.0332014, 0.0431615, 0.0619773, 0.103295, 0.218625, 0.549574", \
            "0.0328966, 0.0373869, 0.0468698, 0.0644001, 0.104273, 0.218909, 0.549599", \
            "0.045543, 0.0507437, 0.0610652, 0.0774583, 0.113244, 0.223123, 0.550297", \
            "0.0642485, 0.071928, 0.0863597, 0.104795, 0.135779, 0.235927, 0.554284");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133516, 0.00356533, 0.00952062, 0.0254232, 0.0678884, 0.181284");
          values ("0.115364, 0.1213, 0.13522, 0.168114, 0.249153, 0.461836, 1.02942", \
            "0.119435, 0.125372, 0.139293, 0.172186, 0.253242, 0.466068, 1.03337", \
            "0.128886, 0.134824, 0.148746, 0.181645, 0.262705, 0.47539, 1.0421", \
            "0.144042, 0.149981, 0.163906, 0.196813, 0.277894, 0.490779, 1.0585", \
            "0.159736, 0.165675, 0.179604, 0.212519, 0.293598, 0.506449, 1.07395", \
            "0.165974, 0.171917, 0.185853, 0.21877, 0.299839, 0.512661, 1.0801", \
            "0.13437, 0.140318, 0.154258, 0.187173, 0.268229, 0.481003, 1.04817");
        }
        rise_transition ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133516, 0.00356533, 0.00952062, 0.0254232, 0.0678884, 0.181284");
          values ("0.0223681, 0.0281751, 0.0433792, 0.0837877, 0.193642, 0.493814, 1.29835", \
            "0.0223638, 0.0281614, 0.043366, 0.0837829, 0.193635, 0.493815, 1.29836", \
            "0.0223738, 0.0281437, 0.0433735, 0.083778, 0.19364, 0.493806, 1.29839", \
            "0.0223394, 0.0281691, 0.0433562, 0.0837805, 0.193637, 0.493804, 1.29835", \
            "0.0223611, 0.028165, 0.0433684, 0.0837712, 0.193633, 0.493816, 1.29839", \
            "0.0223777, 0.0281694, 0.0433707, 0.0837802, 0.193636, 0.493814, 1.29838", \
            "0.0224309, 0.0282029, 0.043407, 0.0837997, 0.193642, 0.493811, 1.29836");
        }
        cell_fall ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133516, 0.00356533, 0.00952062, 0.0254232, 0.0678884, 0.181284");
          values ("0.120442, 0.12684, 0.140536, 0.166839, 0.215168, 0.31837, 0.577784", \
            "0.124498, 0.130894, 0.144593, 0.170895, 0.219231, 0.32254, 0.581583", \
            "0.133769, 0.140163, 0.153856, 0.180154, 0.228485, 0.331689, 0.589897", \
            "0.149002, 0.155379, 0.169047, 0.195325, 0.243665, 0.34706, 0.606446", \
            "0.165436, 0.171806, 0.185455, 0.211732, 0.260101, 0.363506, 0.622725", \
            "0.174339, 0.180695, 0.19431, 0.220555, 0.268931, 0.372358, 0.63153", \
            "0.150782, 0.157376, 0.171364, 0.197919, 0.246498, 0.350064, 0.609129");
        }
        fall_transition ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133516, 0.00356533, 0.00952062, 0.0254232, 0.0678884, 0.181284");
          values ("0.0253865, 0.029995, 0.0398199, 0.0588183, 0.101417, 0.218076, 0.549489", \
            "0.0253949, 0.0300056, 0.0398319, 0.0588141, 0.101417, 0.218073, 0.549431", \
            "0.0253869, 0.0299963, 0.0398211, 0.0587964, 0.10139, 0.218062, 0.549426", \
            "0.0253365, 0.0299533, 0.0397893, 0.0587672, 0.101366, 0.218044, 0.549473", \
            "0.025377, 0.0299958, 0.0398455, 0.0588018, 0.101379, 0.218064, 0.549519", \
            "0.0255347, 0.0301398, 0.0399582, 0.0588569, 0.101377, 0.218072, 0.549499", \
            "0.02732, 0.0318839, 0.0414413, 0.0597579, 0.101777, 0.218223, 0.549558");
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power ("energy_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133516, 0.00356533, 0.00952062, 0.0254232, 0.0678884, 0.181284");
          values ("0.0389127, 0.0389892, 0.0391632, 0.0394812, 0.0398652, 0.0401732, 0.0403958", \
            "0.038718, 0.0387938, 0.0389666, 0.0392811, 0.039663, 0.0399511, 0.0399713", \
            "0.038497, 0.0385712, 0.0387374, 0.039031, 0.0393997, 0.0397016, 0.039863", \
            "0.0382063, 0.0382661, 0.038401, 0.0386449, 0.038986, 0.0393227, 0.0395519", \
            "0.0381081, 0.0381412, 0.0382281, 0.03841, 0.0387028, 0.0390594, 0.039401", \
            "0.038948, 0.0389466, 0.0389717, 0.0390715, 0.039287, 0.0396174, 0.0399654", \
            "0.0425528, 0.0424967, 0.0424325, 0.0424129, 0.0425058, 0.0427493, 0.0431045");
        }
        fall_power ("energy_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133516, 0.00356533, 0.00952062, 0.0254232, 0.0678884, 0.181284");
          values ("0.0358009, 0.0358464, 0.0360146, 0.0363591, 0.0367145, 0.0369943, 0.037166", \
            "0.0355658, 0.0356109, 0.0357781, 0.0361223, 0.036482, 0.0367219, 0.0369049", \
            "0.0353197, 0.0353621, 0.0355209, 0.0358546, 0.0362169, 0.0364562, 0.0365948", \
            "0.0351284, 0.0351577, 0.0352848, 0.035582, 0.0359538, 0.03622, 0.0363655", \
            "0.0354069, 0.035385, 0.0354261, 0.0356275, 0.0359766, 0.0362941, 0.0364987", \
            "0.0370824, 0.0369554, 0.0368389, 0.0368714, 0.0371132, 0.0374313, 0.0376744", \
            "0.0420558, 0.0417656, 0.0413633, 0.0410984, 0.0411216, 0.0413522, 0.0415952");
        }
      }
      internal_power () {
        related_pin : "GATE";
        rise_power ("energy_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133516, 0.00356533, 0.00952062, 0.0254232, 0.0678884, 0.181284");
          values ("0.0521216, 0.052187, 0.0523306, 0.05258, 0.0529066, 0.0532426, 0.0534335", \
            "0.0519056, 0.0519708, 0.052115, 0.0523649, 0.052691, 0.0529809, 0.0531133", \
            "0.0515427, 0.0516083, 0.0517529, 0.0520054, 0.0523349, 0.0526459, 0.0533655", \
            "0.0513652, 0.0514312, 0.0515772, 0.0518336, 0.0521653, 0.0524613, 0.0526705", \
            "0.0516995, 0.0517657, 0.0519139, 0.0521737, 0.0525065, 0.0528123, 0.0530238", \
            "0.0531264, 0.0531928, 0.0533409, 0.0536016, 0.05393, 0.0542268, 0.0544479", \
            "0.0576907, 0.0577562, 0.0579022, 0.0581578, 0.0584786, 0.0587685, 0.0589392");
        }
        fall_power ("energy_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133516, 0.00356533, 0.00952062, 0.0254232, 0.0678884, 0.181284");
          values ("0.0495656, 0.0496565, 0.0498886, 0.0502685, 0.0505944, 0.0508193, 0.0509597", \
            "0.049294, 0.0493848, 0.049617, 0.0499982, 0.0503221, 0.0504719, 0.0505257", \
            "0.0487131, 0.0488032, 0.0490343, 0.0494167, 0.0497452, 0.0499228, 0.0505671", \
            "0.0481065, 0.0481937, 0.0484183, 0.0487978, 0.0491374, 0.0493144, 0.0495361", \
            "0.0479271, 0.0480083, 0.0482187, 0.0485863, 0.0489395, 0.049136, 0.0492827", \
            "0.0488793, 0.0489479, 0.049132, 0.0494758, 0.049845, 0.0500739, 0.0502682", \
            "0.0530337, 0.0530752, 0.0532137, 0.053513, 0.0538905, 0.0541634, 0.0543563");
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
