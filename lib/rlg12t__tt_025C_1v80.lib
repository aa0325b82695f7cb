/* rlg12t__tt_025C_1v80: written by the relatchgen characteriser (python3 -m char) from ngspice runs
   on the netlists of signoff extract. Remake it with make lib; do not edit it.
   Setup, hold and min_pulse_width hold where Q does what D asks with full swing. An edge that Q
   must make ends within 10% of VDD of its new rail, and its 50% point comes no more than 10% of
   its delay later than the same edge far from the closing GATE edge (for min_pulse_width, than
   after a wide GATE pulse). Where Q must stand, it stays within 10% of VDD of its rail. This is
   the full-pulse criterion of the feedback length study (90% swing, or within 10% of VDD of the
   rail) for a latch, whose output has no pulse to keep whole, so the pulse's width becomes a bound
   on how late the edge may come. */
library ("rlg12t__tt_025C_1v80") {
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
  nom_voltage : 1.8;
  nom_temperature : 25;
  operating_conditions ("tt_025C_1v80") {
    process : 1;
    voltage : 1.8;
    temperature : 25;
  }
  default_operating_conditions : "tt_025C_1v80";
  voltage_map (VPWR, 1.8);
  voltage_map (VGND, 0);
  voltage_map (VPB, 1.8);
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
    cell_leakage_power : 0.00554843;
    leakage_power () {
      when : "!A";
      value : 0.00083131;
    }
    leakage_power () {
      when : "A";
      value : 0.0102655;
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
      capacitance : 0.01106;
      rise_capacitance : 0.01106;
      fall_capacitance : 0.0110598;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Y") {
      direction : output;
      function : "(!A)";
      max_capacitance : 0.725137;
      max_transition : 1.47375;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.002, 0.00534066, 0.0142613, 0.0380825, 0.101693, 0.271553, 0.725137");
          values ("0.0207793, 0.0260203, 0.0392958, 0.0733561, 0.162915, 0.40117, 1.03771", \
            "0.0263214, 0.0314196, 0.0446752, 0.0789708, 0.168838, 0.407328, 1.04313", \
            "0.0395172, 0.0452219, 0.0581554, 0.0923827, 0.182519, 0.421391, 1.05763", \
            "0.0613733, 0.0705513, 0.0890615, 0.124447, 0.21447, 0.453642, 1.09047", \
            "0.0969989, 0.111904, 0.141791, 0.194921, 0.289337, 0.52831, 1.16549", \
            "0.156737, 0.180161, 0.228123, 0.313971, 0.454469, 0.701793, 1.33857", \
            "0.264756, 0.299557, 0.372918, 0.509299, 0.735888, 1.09189, 1.73927");
        }
        rise_transition ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.002, 0.00534066, 0.0142613, 0.0380825, 0.101693, 0.271553, 0.725137");
          values ("0.0153295, 0.0220079, 0.0398404, 0.087438, 0.214524, 0.553864, 1.46002", \
            "0.0153311, 0.0220075, 0.0398395, 0.0874392, 0.214525, 0.553861, 1.46002", \
            "0.0201834, 0.025004, 0.0404345, 0.0874403, 0.214521, 0.553868, 1.46002", \
            "0.0331672, 0.0391161, 0.051573, 0.0903131, 0.214522, 0.553861, 1.46002", \
            "0.0556812, 0.0647999, 0.0831458, 0.117956, 0.22096, 0.553872, 1.46002", \
            "0.0929902, 0.10824, 0.138235, 0.19044, 0.282594, 0.564568, 1.46003", \
            "0.155959, 0.17971, 0.228948, 0.315558, 0.453256, 0.694711, 1.47375");
        }
        cell_fall ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.002, 0.00534066, 0.0142613, 0.0380825, 0.101693, 0.271553, 0.725137");
          values ("0.0142719, 0.0172461, 0.0247655, 0.0441432, 0.0952846, 0.231408, 0.595628", \
            "0.0187398, 0.0217656, 0.0293826, 0.0489236, 0.100205, 0.236508, 0.600205", \
            "0.0252931, 0.0301701, 0.0401487, 0.0601039, 0.111531, 0.248008, 0.611742", \
            "0.0326644, 0.0403588, 0.0560934, 0.0847634, 0.137842, 0.274394, 0.638424", \
            "0.0374092, 0.0496461, 0.0745983, 0.11984, 0.19592, 0.335525, 0.699506", \
            "0.0294563, 0.0487818, 0.0883386, 0.160101, 0.279974, 0.473628, 0.840757", \
            "-0.0164171, 0.0134451, 0.075158, 0.188361, 0.378282, 0.682693, 1.16682");
        }
        fall_transition ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.002, 0.00534066, 0.0142613, 0.0380825, 0.101693, 0.271553, 0.725137");
          values ("0.00796829, 0.0114917, 0.0209072, 0.0460623, 0.113241, 0.292638, 0.771705", \
            "0.00916312, 0.0120762, 0.0209076, 0.0460642, 0.113241, 0.292634, 0.77171", \
            "0.0150336, 0.0182194, 0.0250928, 0.0467502, 0.113242, 0.292648, 0.771717", \
            "0.0255238, 0.0302862, 0.0401016, 0.0589512, 0.115324, 0.292643, 0.771705", \
            "0.0441426, 0.051641, 0.0666753, 0.0941956, 0.143878, 0.296247, 0.77173", \
            "0.0772441, 0.089171, 0.112968, 0.155421, 0.227573, 0.357319, 0.775722", \
            "0.13791, 0.156533, 0.194202, 0.26143, 0.372738, 0.555853, 0.899202");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.002, 0.00534066, 0.0142613, 0.0380825, 0.101693, 0.271553, 0.725137");
          values ("0.0127573, 0.0134087, 0.0142857, 0.0150011, 0.0153663, 0.0155923, 0.0156401", \
            "0.0118315, 0.0123463, 0.0132566, 0.014312, 0.0150404, 0.0152831, 0.015625", \
            "0.0112791, 0.0115855, 0.0122345, 0.0133032, 0.0144092, 0.0150548, 0.0148642", \
            "0.0112113, 0.0113301, 0.011645, 0.0123408, 0.0134654, 0.0145265, 0.0149664", \
            "0.0119438, 0.0118769, 0.0118373, 0.012, 0.0126142, 0.0136927, 0.0146162", \
            "0.0145698, 0.0142281, 0.0136972, 0.0131055, 0.0127809, 0.0130959, 0.0139796", \
            "0.022156, 0.0212563, 0.0197852, 0.0178774, 0.0158606, 0.0143503, 0.0139336");
        }
        fall_power ("energy_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.002, 0.00534066, 0.0142613, 0.0380825, 0.101693, 0.271553, 0.725137");
          values ("0.0128598, 0.0134066, 0.014053, 0.0144864, 0.014623, 0.0148633, 0.0149433", \
            "0.0116023, 0.0122532, 0.0132147, 0.014056, 0.0144865, 0.0144801, 0.0147774", \
            "0.0104296, 0.0109707, 0.0119964, 0.0132428, 0.0141174, 0.0144678, 0.0138446", \
            "0.00982564, 0.0101156, 0.0108117, 0.0120701, 0.0133882, 0.0141824, 0.0143061", \
            "0.0101738, 0.0101947, 0.0103923, 0.0110762, 0.0123595, 0.0135851, 0.0141951", \
            "0.0125507, 0.0122017, 0.0117257, 0.0114258, 0.0117823, 0.0128462, 0.0138231", \
            "0.0201377, 0.0191541, 0.0174875, 0.0154348, 0.0137582, 0.0131867, 0.0136355");
        }
      }
    }
  }
  cell ("rlg12t__dlxtp_1") {
    area : 26.2752;
    cell_footprint : "rlg12t__dlxtp";
    cell_leakage_power : 0.00929928;
    leakage_power () {
      when : "!D&!GATE&!Q";
      value : 0.00814087;
    }
    leakage_power () {
      when : "!D&!GATE&Q";
      value : 0.00627352;
    }
    leakage_power () {
      when : "!D&GATE&!Q";
      value : 0.00813066;
    }
    leakage_power () {
      when : "D&!GATE&!Q";
      value : 0.0132655;
    }
    leakage_power () {
      when : "D&!GATE&Q";
      value : 0.0109756;
    }
    leakage_power () {
      when : "D&GATE&Q";
      value : 0.00900956;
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
      capacitance : 0.00292716;
      rise_capacitance : 0.00292637;
      fall_capacitance : 0.00292716;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      internal_power () {
        when : "!GATE";
        rise_power ("energy_7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values ("0.00911035, 0.00888862, 0.00859317, 0.00833985, 0.00829217, 0.00869158, 0.0102418");
        }
        fall_power ("energy_7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values ("0.00897725, 0.00871093, 0.00847137, 0.00834423, 0.00841068, 0.00890621, 0.0104964");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : setup_falling;
        rise_constraint ("constraint_3x3") {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("0.0085083, 0.133769, 0.219267", \
            "-0.164148, -0.0541219, 0.034729", \
            "-0.363643, -0.268005, -0.18586");
        }
        fall_constraint ("constraint_3x3") {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("0.10072, 0.308077, 0.577983", \
            "0.00931396, 0.182817, 0.446016", \
            "-0.0694784, 0.0236206, 0.278438");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : hold_falling;
        rise_constraint ("constraint_3x3") {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("0.00422363, -0.114266, -0.181323", \
            "0.184497, 0.071932, -0.00183105", \
            "0.395728, 0.289933, 0.214494");
        }
        fall_constraint ("constraint_3x3") {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("-0.0459717, -0.234709, -0.467733", \
            "0.11145, -0.0772868, -0.308634", \
            "0.289152, 0.100415, -0.132609");
        }
      }
    }
    pin ("GATE") {
      direction : input;
      clock : true;
      capacitance : 0.00303658;
      rise_capacitance : 0.00303658;
      fall_capacitance : 0.00303655;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      internal_power () {
        rise_power ("energy_7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values ("0.0203955, 0.0201852, 0.0198017, 0.0193025, 0.0190246, 0.0192507, 0.0206398");
        }
        fall_power ("energy_7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values ("0.0195829, 0.0193144, 0.0189852, 0.0186285, 0.0184252, 0.0186999, 0.0200822");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : min_pulse_width;
        rise_constraint ("width_3") {
          index_1 ("0.01, 0.5, 1.5");
          values ("0.121452, 0.833333, 2.5");
        }
      }
    }
    pin ("Q") {
      direction : output;
      function : "IQ";
      max_capacitance : 0.181284;
      max_transition : 1.4645;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133516, 0.00356533, 0.00952062, 0.0254232, 0.0678884, 0.181284");
          values ("0.115381, 0.122923, 0.1403, 0.179905, 0.272566, 0.511467, 1.14852", \
            "0.120066, 0.127608, 0.144984, 0.184588, 0.277272, 0.516305, 1.15246", \
            "0.130952, 0.138492, 0.155858, 0.195437, 0.288128, 0.527305, 1.16389", \
            "0.155415, 0.162939, 0.180259, 0.219746, 0.312407, 0.551729, 1.18913", \
            "0.199739, 0.2076, 0.22544, 0.265352, 0.358038, 0.597406, 1.23476", \
            "0.262358, 0.271505, 0.291503, 0.33398, 0.42814, 0.667841, 1.30517", \
            "0.328316, 0.340548, 0.366138, 0.415376, 0.513296, 0.753191, 1.39098");
        }
        rise_transition ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133516, 0.00356533, 0.00952062, 0.0254232, 0.0678884, 0.181284");
          values ("0.0294041, 0.0363475, 0.0542333, 0.0996991, 0.221264, 0.5578, 1.46383", \
            "0.0294045, 0.036343, 0.0542362, 0.0996991, 0.221261, 0.557797, 1.46383", \
            "0.0294037, 0.0363577, 0.0542435, 0.0997118, 0.221266, 0.557814, 1.46385", \
            "0.0294269, 0.0363939, 0.054279, 0.0997607, 0.221287, 0.5578, 1.46387", \
            "0.0314154, 0.0383779, 0.0560275, 0.100771, 0.221495, 0.557824, 1.46386", \
            "0.038193, 0.0452354, 0.0626404, 0.106049, 0.224031, 0.55833, 1.46385", \
            "0.053304, 0.0613796, 0.0793201, 0.119583, 0.22996, 0.559563, 1.4645");
        }
        cell_fall ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133516, 0.00356533, 0.00952062, 0.0254232, 0.0678884, 0.181284");
          values ("0.150692, 0.158997, 0.176907, 0.212754, 0.279196, 0.422621, 0.787255", \
            "0.156333, 0.164634, 0.182546, 0.218397, 0.284869, 0.428336, 0.79218", \
            "0.169831, 0.17813, 0.196031, 0.231877, 0.298374, 0.441966, 0.806129", \
            "0.201597, 0.209877, 0.227733, 0.263549, 0.330098, 0.473789, 0.838363", \
            "0.273528, 0.281853, 0.299746, 0.335616, 0.402318, 0.546205, 0.911294", \
            "0.406434, 0.41611, 0.436417, 0.475566, 0.545087, 0.690207, 1.05535", \
            "0.624698, 0.637605, 0.664008, 0.71229, 0.79102, 0.94275, 1.30977");
        }
        fall_transition ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133516, 0.00356533, 0.00952062, 0.0254232, 0.0678884, 0.181284");
          values ("0.0342664, 0.0397093, 0.052678, 0.0794031, 0.138947, 0.304886, 0.776564", \
            "0.0342632, 0.0397259, 0.0526821, 0.0794094, 0.138945, 0.304894, 0.776519", \
            "0.0342521, 0.0397328, 0.0526977, 0.0794243, 0.138951, 0.304908, 0.776595", \
            "0.0342867, 0.0397796, 0.0527689, 0.0795108, 0.139001, 0.304896, 0.776521", \
            "0.0352785, 0.0406649, 0.053492, 0.0799845, 0.139206, 0.304943, 0.776568", \
            "0.0439518, 0.0493978, 0.0621075, 0.0874777, 0.14397, 0.306504, 0.776663", \
            "0.0646085, 0.0705766, 0.0840277, 0.108577, 0.160863, 0.316012, 0.779201");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133516, 0.00356533, 0.00952062, 0.0254232, 0.0678884, 0.181284");
          values ("0.160608, 0.168138, 0.185463, 0.224847, 0.31739, 0.556425, 1.194", \
            "0.165297, 0.172828, 0.190152, 0.229538, 0.322101, 0.561248, 1.19831", \
            "0.176373, 0.183904, 0.20123, 0.24062, 0.333205, 0.572499, 1.21012", \
            "0.20021, 0.207742, 0.225072, 0.264472, 0.357075, 0.596359, 1.23419", \
            "0.235046, 0.242578, 0.25991, 0.299316, 0.391932, 0.631231, 1.26895", \
            "0.276371, 0.283908, 0.301252, 0.340662, 0.43327, 0.672569, 1.31031", \
            "0.307552, 0.315092, 0.33244, 0.371849, 0.464443, 0.703707, 1.34123");
        }
        rise_transition ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133516, 0.00356533, 0.00952062, 0.0254232, 0.0678884, 0.181284");
          values ("0.0294746, 0.0364686, 0.0542644, 0.0997413, 0.221327, 0.557808, 1.46385", \
            "0.0294635, 0.0364711, 0.0542578, 0.09974, 0.221321, 0.557812, 1.46384", \
            "0.0294617, 0.0364695, 0.0542556, 0.0997383, 0.22132, 0.557814, 1.46386", \
            "0.0294585, 0.036465, 0.054252, 0.099732, 0.22132, 0.55782, 1.46384", \
            "0.0294735, 0.0364598, 0.0542315, 0.0997221, 0.221322, 0.55782, 1.46386", \
            "0.0294955, 0.0364534, 0.0542596, 0.09972, 0.221322, 0.557817, 1.46384", \
            "0.0294996, 0.036485, 0.054264, 0.0997353, 0.221331, 0.557818, 1.46385");
        }
        cell_fall ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133516, 0.00356533, 0.00952062, 0.0254232, 0.0678884, 0.181284");
          values ("0.170295, 0.17843, 0.195994, 0.230665, 0.295971, 0.439037, 0.80406", \
            "0.175178, 0.183316, 0.200884, 0.235556, 0.300873, 0.444056, 0.808481", \
            "0.186387, 0.194526, 0.212097, 0.24677, 0.312088, 0.455393, 0.820248", \
            "0.21007, 0.218205, 0.23577, 0.270436, 0.335753, 0.479031, 0.844108", \
            "0.245555, 0.253693, 0.271248, 0.305902, 0.37123, 0.514529, 0.879623", \
            "0.289113, 0.297227, 0.31475, 0.349377, 0.414737, 0.558105, 0.923251", \
            "0.32839, 0.336573, 0.35417, 0.388865, 0.454312, 0.597792, 0.962975");
        }
        fall_transition ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133516, 0.00356533, 0.00952062, 0.0254232, 0.0678884, 0.181284");
          values ("0.0325088, 0.0380748, 0.0508302, 0.077112, 0.137382, 0.304442, 0.776543", \
            "0.0325186, 0.0380833, 0.0508332, 0.0771015, 0.13737, 0.30445, 0.77649", \
            "0.0325273, 0.0380939, 0.0508355, 0.0770801, 0.137349, 0.304445, 0.776537", \
            "0.0325204, 0.0380868, 0.0508278, 0.0770489, 0.137302, 0.304432, 0.776554", \
            "0.0325982, 0.038171, 0.0509018, 0.077061, 0.137268, 0.304411, 0.776488", \
            "0.0326886, 0.0382428, 0.0509983, 0.0771238, 0.137287, 0.304449, 0.776559", \
            "0.0335096, 0.0390168, 0.051627, 0.0774897, 0.137427, 0.304513, 0.77658");
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power ("energy_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133516, 0.00356533, 0.00952062, 0.0254232, 0.0678884, 0.181284");
          values ("0.0339771, 0.034048, 0.0342007, 0.0344634, 0.0347629, 0.0349797, 0.0351219", \
            "0.0338247, 0.0338955, 0.0340479, 0.0343102, 0.0346108, 0.0348147, 0.0349246", \
            "0.0336367, 0.0337069, 0.0338563, 0.0341104, 0.0344079, 0.0346233, 0.034768", \
            "0.0334066, 0.033472, 0.0336068, 0.0338297, 0.0341123, 0.0343464, 0.0344651", \
            "0.0331059, 0.0331562, 0.0332625, 0.0334444, 0.0337014, 0.0339713, 0.0341774", \
            "0.0331384, 0.0331675, 0.0332374, 0.0333728, 0.0335874, 0.0338628, 0.0341061", \
            "0.0341927, 0.034195, 0.0342176, 0.0342911, 0.0344437, 0.0346878, 0.0349621");
        }
        fall_power ("energy_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133516, 0.00356533, 0.00952062, 0.0254232, 0.0678884, 0.181284");
          values ("0.030904, 0.0309723, 0.0311531, 0.0314875, 0.0318246, 0.0320542, 0.0321699", \
            "0.0307361, 0.030804, 0.0309847, 0.0313201, 0.0316581, 0.031867, 0.0319843", \
            "0.0305389, 0.0306054, 0.0307823, 0.0311133, 0.0314536, 0.0316615, 0.0317705", \
            "0.0303324, 0.0303931, 0.0305528, 0.0308598, 0.0312043, 0.0314312, 0.0315517", \
            "0.0301921, 0.0302304, 0.0303441, 0.0305969, 0.0309443, 0.0312225, 0.0313879", \
            "0.0305468, 0.030547, 0.0305894, 0.0307481, 0.0310497, 0.0313668, 0.0315766", \
            "0.0321817, 0.0321227, 0.0320645, 0.0320853, 0.032269, 0.0325655, 0.032817");
        }
      }
      internal_power () {
        related_pin : "GATE";
        rise_power ("energy_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133516, 0.00356533, 0.00952062, 0.0254232, 0.0678884, 0.181284");
          values ("0.0451028, 0.0451676, 0.0453005, 0.0455134, 0.0457625, 0.0459797, 0.0459864", \
            "0.0449683, 0.0450333, 0.0451664, 0.0453798, 0.0456303, 0.0458254, 0.0458446", \
            "0.0447454, 0.0448104, 0.044944, 0.0451591, 0.0454112, 0.0456084, 0.0457946", \
            "0.0445479, 0.0446134, 0.0447485, 0.0449669, 0.0452245, 0.0454192, 0.0456229", \
            "0.0446472, 0.0447131, 0.0448497, 0.0450714, 0.0453322, 0.0455295, 0.0456518", \
            "0.0451818, 0.045248, 0.0453855, 0.0456087, 0.0458684, 0.0460681, 0.0462072", \
            "0.0467854, 0.0468515, 0.0469881, 0.0472091, 0.0474624, 0.047659, 0.0477949");
        }
        fall_power ("energy_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133516, 0.00356533, 0.00952062, 0.0254232, 0.0678884, 0.181284");
          values ("0.0428029, 0.0428972, 0.0431145, 0.0434563, 0.0437366, 0.0439056, 0.0438334", \
            "0.0426661, 0.0427601, 0.0429778, 0.0433216, 0.0436029, 0.0437519, 0.0437179", \
            "0.0423662, 0.0424597, 0.0426776, 0.0430246, 0.0433077, 0.0434475, 0.0435596", \
            "0.0418654, 0.041958, 0.0421742, 0.042523, 0.0428167, 0.042959, 0.0431298", \
            "0.0414907, 0.0415797, 0.0417871, 0.0421294, 0.0424373, 0.0425868, 0.0426807", \
            "0.0415603, 0.0416421, 0.0418333, 0.0421583, 0.0424781, 0.0426555, 0.0427535", \
            "0.0427637, 0.042831, 0.042993, 0.0432877, 0.0436184, 0.0438357, 0.0439551");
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
