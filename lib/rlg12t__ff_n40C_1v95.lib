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
    cell_leakage_power : 0.028661;
    leakage_power () {
      when : "!D&!GATE&!Q";
      value : 0.0259467;
    }
    leakage_power () {
      when : "!D&!GATE&Q";
      value : 0.0174566;
    }
    leakage_power () {
      when : "!D&GATE&!Q";
      value : 0.0259406;
    }
    leakage_power () {
      when : "D&!GATE&!Q";
      value : 0.0432119;
    }
    leakage_power () {
      when : "D&!GATE&Q";
      value : 0.0347101;
    }
    leakage_power () {
      when : "D&GATE&Q";
      value : 0.0247004;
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
          values ("0.010181, 0.00988284, 0.00953506, 0.00932637, 0.00955912, 0.0109751, 0.0156724");
        }
        fall_power ("energy_7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values ("0.00985009, 0.00953355, 0.00933996, 0.00935934, 0.00981699, 0.0114032, 0.0160408");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : setup_falling;
        rise_constraint ("constraint_3x3") {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("-0.00296631, 0.0732056, 0.0715291", \
            "-0.147693, -0.0842163, -0.0808634", \
            "-0.315336, -0.263708, -0.257003");
        }
        fall_constraint ("constraint_3x3") {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("0.0679321, 0.239742, 0.445943", \
            "-0.0497111, 0.112789, 0.315637", \
            "-0.197237, -0.0347371, 0.164758");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : hold_falling;
        rise_constraint ("constraint_3x3") {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("0.0122437, -0.0554647, -0.0370239", \
            "0.162895, 0.0994181, 0.109477", \
            "0.33892, 0.281368, 0.286397");
        }
        fall_constraint ("constraint_3x3") {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("-0.0250488, -0.184163, -0.370247", \
            "0.104443, -0.0555176, -0.241602", \
            "0.258675, 0.0978678, -0.0898926");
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
          values ("0.0234222, 0.0231207, 0.0225835, 0.0221129, 0.0221108, 0.0232698, 0.0275642");
        }
        fall_power ("energy_7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values ("0.0225282, 0.0221483, 0.0217784, 0.0214902, 0.0216693, 0.0229866, 0.0272066");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : min_pulse_width;
        rise_constraint ("width_3") {
          index_1 ("0.01, 0.5, 1.5");
          values ("0.0800944, 0.833333, 2.5");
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
          values ("0.0797882, 0.085731, 0.0996929, 0.132773, 0.213931, 0.426398, 0.993235", \
            "0.0838067, 0.0897487, 0.103709, 0.136782, 0.21795, 0.430542, 0.996842", \
            "0.0931879, 0.0991266, 0.113071, 0.146098, 0.227243, 0.439926, 1.00636", \
            "0.111903, 0.117861, 0.13179, 0.164728, 0.245814, 0.458624, 1.02522", \
            "0.138198, 0.144753, 0.159569, 0.193271, 0.274566, 0.487371, 1.05428", \
            "0.16089, 0.169099, 0.186622, 0.222813, 0.304774, 0.517669, 1.08462", \
            "0.151433, 0.162205, 0.185142, 0.229088, 0.314388, 0.526837, 1.09383");
        }
        rise_transition ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133516, 0.00356533, 0.00952062, 0.0254232, 0.0678884, 0.181284");
          values ("0.0221608, 0.028015, 0.0432824, 0.0837344, 0.193595, 0.493801, 1.29839", \
            "0.0222038, 0.027976, 0.0432893, 0.0837315, 0.193597, 0.493801, 1.29838", \
            "0.0222058, 0.0280057, 0.0433006, 0.083748, 0.193603, 0.493789, 1.29839", \
            "0.022586, 0.0283602, 0.043515, 0.0838486, 0.193623, 0.493814, 1.29838", \
            "0.0260137, 0.0316933, 0.0464099, 0.0856523, 0.194158, 0.493826, 1.29839", \
            "0.0342124, 0.0402763, 0.0544993, 0.0908815, 0.195841, 0.494277, 1.29845", \
            "0.0472563, 0.0551315, 0.0718687, 0.106106, 0.201601, 0.494839, 1.29893");
        }
        cell_fall ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133516, 0.00356533, 0.00952062, 0.0254232, 0.0678884, 0.181284");
          values ("0.10963, 0.116445, 0.130936, 0.158704, 0.208182, 0.311784, 0.570221", \
            "0.114658, 0.121473, 0.135962, 0.163732, 0.213244, 0.316863, 0.574584", \
            "0.126914, 0.133723, 0.148192, 0.175953, 0.225486, 0.329188, 0.587323", \
            "0.156027, 0.162821, 0.177254, 0.205002, 0.254591, 0.358392, 0.617072", \
            "0.217709, 0.225051, 0.240449, 0.269122, 0.319205, 0.423258, 0.682103", \
            "0.319851, 0.32915, 0.348403, 0.382717, 0.437601, 0.544503, 0.80373", \
            "0.486693, 0.498958, 0.524699, 0.570249, 0.636885, 0.75208, 1.01357");
        }
        fall_transition ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133516, 0.00356533, 0.00952062, 0.0254232, 0.0678884, 0.181284");
          values ("0.0285058, 0.0330804, 0.0430009, 0.061829, 0.103232, 0.218648, 0.549572", \
            "0.0285046, 0.0330814, 0.0430046, 0.0618302, 0.103236, 0.218635, 0.54958", \
            "0.0285022, 0.0330842, 0.0430232, 0.0618551, 0.103236, 0.218607, 0.549512", \
            "0.0286093, 0.0332052, 0.0431664, 0.0619781, 0.103293, 0.218624, 0.549574", \
            "0.0328988, 0.0373914, 0.0468749, 0.0644008, 0.104271, 0.218908, 0.549598", \
            "0.0455471, 0.0507508, 0.0610714, 0.0774586, 0.113241, 0.223122, 0.550297", \
            "0.0642563, 0.0719388, 0.0863649, 0.104792, 0.135775, 0.235926, 0.554284");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133516, 0.00356533, 0.00952062, 0.0254232, 0.0678884, 0.181284");
          values ("0.115414, 0.12135, 0.13527, 0.168165, 0.249204, 0.461888, 1.02948", \
            "0.119484, 0.125422, 0.139343, 0.172236, 0.253293, 0.46612, 1.03342", \
            "0.128935, 0.134872, 0.148795, 0.181694, 0.262755, 0.47544, 1.04215", \
            "0.144093, 0.150032, 0.163958, 0.196864, 0.277946, 0.490832, 1.05855", \
            "0.159791, 0.16573, 0.179659, 0.212575, 0.293654, 0.506506, 1.074", \
            "0.16604, 0.171983, 0.18592, 0.218837, 0.299907, 0.512729, 1.08017", \
            "0.134459, 0.140408, 0.154348, 0.187263, 0.268319, 0.481093, 1.04825");
        }
        rise_transition ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133516, 0.00356533, 0.00952062, 0.0254232, 0.0678884, 0.181284");
          values ("0.0223642, 0.0281765, 0.0433786, 0.083788, 0.19364, 0.493814, 1.29835", \
            "0.0223653, 0.0281573, 0.0433676, 0.0837818, 0.193636, 0.493815, 1.29837", \
            "0.0223723, 0.0281469, 0.0433741, 0.0837788, 0.19364, 0.493806, 1.29839", \
            "0.0223426, 0.0281661, 0.0433546, 0.0837798, 0.193637, 0.493805, 1.29835", \
            "0.0223573, 0.028167, 0.043368, 0.0837712, 0.193633, 0.493816, 1.29838", \
            "0.0223799, 0.0281637, 0.043373, 0.0837794, 0.193636, 0.493814, 1.29838", \
            "0.0224326, 0.028196, 0.0434094, 0.0837984, 0.193643, 0.49381, 1.29836");
        }
        cell_fall ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133516, 0.00356533, 0.00952062, 0.0254232, 0.0678884, 0.181284");
          values ("0.120448, 0.126846, 0.140542, 0.166836, 0.215165, 0.318369, 0.577777", \
            "0.124506, 0.130902, 0.144601, 0.170893, 0.219229, 0.32254, 0.58158", \
            "0.133782, 0.140175, 0.153869, 0.180158, 0.228488, 0.331692, 0.589898", \
            "0.14902, 0.155397, 0.169066, 0.195335, 0.243675, 0.34707, 0.606451", \
            "0.165453, 0.171823, 0.185473, 0.211742, 0.26011, 0.363516, 0.62273", \
            "0.174345, 0.180698, 0.194316, 0.220552, 0.268927, 0.372356, 0.631527", \
            "0.150759, 0.157353, 0.171341, 0.197885, 0.246466, 0.350033, 0.609098");
        }
        fall_transition ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133516, 0.00356533, 0.00952062, 0.0254232, 0.0678884, 0.181284");
          values ("0.0253872, 0.0299954, 0.0398127, 0.0588075, 0.101416, 0.218078, 0.54949", \
            "0.0253961, 0.0300063, 0.0398248, 0.0588035, 0.101416, 0.218074, 0.549431", \
            "0.0253884, 0.0299973, 0.0398142, 0.0587859, 0.10139, 0.218063, 0.549426", \
            "0.0253383, 0.0299552, 0.0397829, 0.0587569, 0.101366, 0.218046, 0.549473", \
            "0.0253789, 0.0299978, 0.039839, 0.0587914, 0.101378, 0.218066, 0.549519", \
            "0.0255358, 0.0301419, 0.0399506, 0.0588456, 0.101377, 0.218073, 0.549499", \
            "0.0273209, 0.0318846, 0.0414338, 0.0597468, 0.101777, 0.218225, 0.549558");
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power ("energy_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133516, 0.00356533, 0.00952062, 0.0254232, 0.0678884, 0.181284");
          values ("0.0389144, 0.0389908, 0.0391649, 0.0394829, 0.0398669, 0.040175, 0.0403976", \
            "0.0387197, 0.0387954, 0.0389682, 0.0392828, 0.0396646, 0.0399527, 0.0399733", \
            "0.0384986, 0.0385728, 0.038739, 0.0390326, 0.0394013, 0.0397031, 0.0398649", \
            "0.0382076, 0.0382674, 0.0384023, 0.0386463, 0.0389873, 0.039324, 0.0395535", \
            "0.0381091, 0.0381421, 0.0382291, 0.0384109, 0.0387038, 0.0390603, 0.039402", \
            "0.0389485, 0.0389471, 0.0389722, 0.0390721, 0.0392876, 0.0396179, 0.0399661", \
            "0.0425528, 0.0424968, 0.0424326, 0.042413, 0.0425059, 0.0427494, 0.0431045");
        }
        fall_power ("energy_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133516, 0.00356533, 0.00952062, 0.0254232, 0.0678884, 0.181284");
          values ("0.0358039, 0.0358494, 0.0360176, 0.0363621, 0.0367175, 0.0369973, 0.0371687", \
            "0.0355689, 0.0356139, 0.0357811, 0.0361253, 0.0364849, 0.0367248, 0.0369077", \
            "0.0353227, 0.0353651, 0.0355239, 0.0358576, 0.0362199, 0.0364592, 0.0365974", \
            "0.0351314, 0.0351607, 0.0352878, 0.035585, 0.0359568, 0.036223, 0.0363684", \
            "0.03541, 0.0353881, 0.0354291, 0.0356305, 0.0359796, 0.036297, 0.0365017", \
            "0.0370857, 0.0369586, 0.0368421, 0.0368745, 0.0371163, 0.0374345, 0.0376775", \
            "0.0420592, 0.041769, 0.0413666, 0.0411017, 0.0411249, 0.0413554, 0.0415983");
        }
      }
      internal_power () {
        related_pin : "GATE";
        rise_power ("energy_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133516, 0.00356533, 0.00952062, 0.0254232, 0.0678884, 0.181284");
          values ("0.0521474, 0.0522127, 0.0523563, 0.0526058, 0.052933, 0.0532704, 0.0534619", \
            "0.0519307, 0.051996, 0.0521404, 0.0523907, 0.0527171, 0.0530079, 0.0531406", \
            "0.0515664, 0.0516321, 0.0517767, 0.0520295, 0.0523592, 0.0526711, 0.053393", \
            "0.0513855, 0.0514517, 0.0515979, 0.0518545, 0.0521864, 0.0524835, 0.0526945", \
            "0.0517143, 0.0517807, 0.0519287, 0.0521885, 0.0525218, 0.0528281, 0.053042", \
            "0.0531372, 0.0532034, 0.0533519, 0.0536127, 0.0539413, 0.0542382, 0.0544629", \
            "0.0577032, 0.0577689, 0.0579144, 0.0581699, 0.0584915, 0.0587811, 0.058951");
        }
        fall_power ("energy_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133516, 0.00356533, 0.00952062, 0.0254232, 0.0678884, 0.181284");
          values ("0.0495738, 0.0496647, 0.0498969, 0.0502768, 0.0506025, 0.0508273, 0.0509653", \
            "0.0493028, 0.0493936, 0.0496259, 0.050007, 0.0503307, 0.0504808, 0.0505333", \
            "0.0487241, 0.0488142, 0.0490454, 0.049428, 0.0497563, 0.0499329, 0.0505762", \
            "0.0481201, 0.0482073, 0.0484321, 0.0488118, 0.0491514, 0.0493275, 0.0495471", \
            "0.0479408, 0.048022, 0.0482326, 0.0486005, 0.0489537, 0.0491497, 0.0492942", \
            "0.0488884, 0.0489564, 0.0491413, 0.0494854, 0.0498548, 0.0500833, 0.050277", \
            "0.0530289, 0.0530704, 0.0532089, 0.0535083, 0.0538861, 0.0541589, 0.0543514");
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
