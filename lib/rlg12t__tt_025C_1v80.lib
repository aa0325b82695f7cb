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
    area : 28.152;
    cell_footprint : "rlg12t__dlxtp";
    cell_leakage_power : 0.00929967;
    leakage_power () {
      when : "!D&!GATE&!Q";
      value : 0.00814085;
    }
    leakage_power () {
      when : "!D&!GATE&Q";
      value : 0.00627404;
    }
    leakage_power () {
      when : "!D&GATE&!Q";
      value : 0.00813116;
    }
    leakage_power () {
      when : "D&!GATE&!Q";
      value : 0.013266;
    }
    leakage_power () {
      when : "D&!GATE&Q";
      value : 0.0109759;
    }
    leakage_power () {
      when : "D&GATE&Q";
      value : 0.00900998;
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
      capacitance : 0.00292757;
      rise_capacitance : 0.00292685;
      fall_capacitance : 0.00292757;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      internal_power () {
        when : "!GATE";
        rise_power ("energy_7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values ("0.0090999, 0.00887942, 0.00858501, 0.00833199, 0.00828453, 0.00868305, 0.0102298");
        }
        fall_power ("energy_7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values ("0.0090203, 0.00875437, 0.00851395, 0.00838566, 0.00845096, 0.00894506, 0.0105326");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : setup_falling;
        rise_constraint ("constraint_3x3") {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("0.0133423, 0.140295, 0.229146", \
            "-0.157621, -0.0459025, 0.0463013", \
            "-0.35544, -0.25811, -0.170935");
        }
        fall_constraint ("constraint_3x3") {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("0.104016, 0.312219, 0.583801", \
            "0.0151489, 0.189498, 0.456051", \
            "-0.0602905, 0.0336548, 0.291825");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : hold_falling;
        rise_constraint ("constraint_3x3") {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("0, -0.121029, -0.191439", \
            "0.178581, 0.0643229, -0.012793", \
            "0.386458, 0.278971, 0.201855");
        }
        fall_constraint ("constraint_3x3") {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("-0.0525635, -0.242147, -0.476847", \
            "0.104012, -0.0855713, -0.318595", \
            "0.278361, 0.0887777, -0.145923");
        }
      }
    }
    pin ("GATE") {
      direction : input;
      clock : true;
      capacitance : 0.00305038;
      rise_capacitance : 0.00305038;
      fall_capacitance : 0.00305035;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      internal_power () {
        rise_power ("energy_7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values ("0.0193348, 0.0191203, 0.0187372, 0.0182603, 0.018009, 0.0182608, 0.0196788");
        }
        fall_power ("energy_7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values ("0.0185487, 0.0182795, 0.0179534, 0.0176105, 0.0174336, 0.017732, 0.0191348");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : min_pulse_width;
        rise_constraint ("width_3") {
          index_1 ("0.01, 0.5, 1.5");
          values ("0.121781, 0.833333, 2.5");
        }
      }
    }
    pin ("Q") {
      direction : output;
      function : "IQ";
      max_capacitance : 0.181284;
      max_transition : 1.46452;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133516, 0.00356533, 0.00952062, 0.0254232, 0.0678884, 0.181284");
          values ("0.117588, 0.125209, 0.142728, 0.182509, 0.275301, 0.514228, 1.1513", \
            "0.122277, 0.129898, 0.147416, 0.187196, 0.28001, 0.519068, 1.15525", \
            "0.133169, 0.140788, 0.158297, 0.198053, 0.290874, 0.530072, 1.16665", \
            "0.1577, 0.165305, 0.18277, 0.222437, 0.315226, 0.554561, 1.19193", \
            "0.202497, 0.210427, 0.22839, 0.268447, 0.361256, 0.600644, 1.23799", \
            "0.266198, 0.27541, 0.295536, 0.338195, 0.432515, 0.672226, 1.30957", \
            "0.334055, 0.34635, 0.372064, 0.421513, 0.5197, 0.759657, 1.39745");
        }
        rise_transition ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133516, 0.00356533, 0.00952062, 0.0254232, 0.0678884, 0.181284");
          values ("0.0297567, 0.0367364, 0.0546056, 0.100032, 0.22142, 0.557803, 1.46385", \
            "0.0297618, 0.0367352, 0.0546121, 0.100031, 0.221416, 0.557806, 1.46384", \
            "0.0297656, 0.0367343, 0.0546225, 0.10004, 0.221422, 0.557824, 1.46386", \
            "0.0297618, 0.0367747, 0.054657, 0.10009, 0.221442, 0.557834, 1.46386", \
            "0.0317139, 0.0386607, 0.0563489, 0.10104, 0.221642, 0.557825, 1.46384", \
            "0.0384593, 0.0455273, 0.0629742, 0.106383, 0.224228, 0.558357, 1.46383", \
            "0.0535524, 0.061654, 0.0796483, 0.119991, 0.230289, 0.559626, 1.46452");
        }
        cell_fall ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133516, 0.00356533, 0.00952062, 0.0254232, 0.0678884, 0.181284");
          values ("0.153629, 0.162054, 0.180216, 0.216483, 0.28351, 0.427439, 0.79218", \
            "0.15927, 0.167698, 0.185861, 0.222133, 0.289188, 0.433162, 0.797115", \
            "0.172779, 0.181204, 0.199355, 0.235619, 0.302699, 0.446798, 0.81107", \
            "0.204546, 0.212954, 0.231063, 0.267295, 0.334423, 0.478616, 0.843294", \
            "0.276606, 0.285041, 0.303173, 0.339449, 0.406723, 0.551113, 0.916308", \
            "0.41062, 0.420383, 0.440879, 0.480354, 0.550371, 0.69595, 1.06121", \
            "0.630903, 0.643869, 0.670414, 0.718982, 0.798243, 0.95058, 1.31777");
        }
        fall_transition ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133516, 0.00356533, 0.00952062, 0.0254232, 0.0678884, 0.181284");
          values ("0.034791, 0.0403371, 0.0534075, 0.0802701, 0.139902, 0.305525, 0.776637", \
            "0.0347899, 0.0403284, 0.0534155, 0.0802762, 0.139901, 0.305509, 0.776681", \
            "0.0347983, 0.0403276, 0.0534272, 0.080293, 0.139906, 0.305519, 0.776687", \
            "0.034828, 0.0403709, 0.0534957, 0.0803759, 0.139933, 0.305531, 0.776682", \
            "0.0357133, 0.0411885, 0.0541569, 0.0808278, 0.140143, 0.305549, 0.77665", \
            "0.0442373, 0.0497676, 0.0626106, 0.0881611, 0.144778, 0.307068, 0.776817", \
            "0.064708, 0.0707683, 0.0843802, 0.109175, 0.161771, 0.316765, 0.779372");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133516, 0.00356533, 0.00952062, 0.0254232, 0.0678884, 0.181284");
          values ("0.158262, 0.165873, 0.183345, 0.22292, 0.315602, 0.554658, 1.19241", \
            "0.162948, 0.170559, 0.188031, 0.227608, 0.320312, 0.559478, 1.1965", \
            "0.174041, 0.181652, 0.199125, 0.238707, 0.331431, 0.570741, 1.20833", \
            "0.197674, 0.205286, 0.222764, 0.262354, 0.355092, 0.594399, 1.23213", \
            "0.231605, 0.239218, 0.256697, 0.296291, 0.38904, 0.628352, 1.26624", \
            "0.271186, 0.278802, 0.296291, 0.335891, 0.428633, 0.667944, 1.30559", \
            "0.299143, 0.30676, 0.324251, 0.363845, 0.456573, 0.695851, 1.33336");
        }
        rise_transition ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133516, 0.00356533, 0.00952062, 0.0254232, 0.0678884, 0.181284");
          values ("0.0297823, 0.0368133, 0.0546222, 0.10005, 0.221476, 0.557814, 1.46384", \
            "0.02979, 0.0368126, 0.0546198, 0.100049, 0.221479, 0.557827, 1.46386", \
            "0.0297868, 0.0368115, 0.0546178, 0.100049, 0.221479, 0.557827, 1.46384", \
            "0.029796, 0.0368066, 0.0546109, 0.100042, 0.221474, 0.557823, 1.46385", \
            "0.0298011, 0.0367898, 0.0546103, 0.100027, 0.221472, 0.557824, 1.46385", \
            "0.0298091, 0.0368072, 0.0546051, 0.100034, 0.221468, 0.557821, 1.46385", \
            "0.0298288, 0.0368145, 0.0546183, 0.100041, 0.221478, 0.557836, 1.46385");
        }
        cell_fall ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133516, 0.00356533, 0.00952062, 0.0254232, 0.0678884, 0.181284");
          values ("0.170296, 0.178592, 0.196449, 0.231537, 0.297387, 0.440928, 0.806114", \
            "0.175159, 0.183457, 0.201318, 0.236407, 0.302267, 0.445925, 0.810361", \
            "0.18634, 0.19464, 0.212504, 0.247593, 0.313453, 0.457238, 0.822194", \
            "0.209796, 0.218091, 0.235948, 0.271031, 0.336885, 0.480652, 0.845863", \
            "0.244338, 0.252634, 0.270486, 0.305553, 0.371418, 0.515188, 0.880417", \
            "0.28601, 0.294284, 0.312098, 0.347139, 0.413029, 0.556859, 0.922162", \
            "0.321627, 0.329951, 0.347821, 0.382907, 0.448868, 0.592808, 0.958058");
        }
        fall_transition ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133516, 0.00356533, 0.00952062, 0.0254232, 0.0678884, 0.181284");
          values ("0.0332222, 0.0388227, 0.0516365, 0.0779721, 0.1383, 0.305056, 0.776629", \
            "0.0332312, 0.0388301, 0.0516386, 0.07796, 0.138285, 0.305049, 0.776604", \
            "0.0332431, 0.0388387, 0.0516374, 0.0779398, 0.138261, 0.305039, 0.776654", \
            "0.033226, 0.0388271, 0.0516309, 0.077901, 0.138213, 0.305015, 0.776664", \
            "0.0333096, 0.0389061, 0.0516956, 0.0779213, 0.138175, 0.305001, 0.776599", \
            "0.0333575, 0.0389698, 0.051774, 0.0779634, 0.138183, 0.305032, 0.776673", \
            "0.03402, 0.0396123, 0.0523026, 0.078268, 0.138305, 0.305085, 0.776645");
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power ("energy_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133516, 0.00356533, 0.00952062, 0.0254232, 0.0678884, 0.181284");
          values ("0.034437, 0.0345063, 0.0346566, 0.0349174, 0.0352184, 0.0354387, 0.0355772", \
            "0.0342858, 0.0343551, 0.0345051, 0.0347655, 0.0350675, 0.0352747, 0.03539", \
            "0.0340999, 0.0341686, 0.034316, 0.0345686, 0.0348672, 0.0350852, 0.035224", \
            "0.0338753, 0.0339398, 0.0340735, 0.0342958, 0.0345787, 0.0348151, 0.0349337", \
            "0.0335782, 0.0336279, 0.0337334, 0.0339148, 0.0341713, 0.0344417, 0.0346449", \
            "0.0336067, 0.0336353, 0.0337046, 0.0338392, 0.0340528, 0.0343278, 0.0345731", \
            "0.0346505, 0.0346521, 0.0346737, 0.0347459, 0.0348974, 0.0351403, 0.0354139");
        }
        fall_power ("energy_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133516, 0.00356533, 0.00952062, 0.0254232, 0.0678884, 0.181284");
          values ("0.0314762, 0.031542, 0.0317183, 0.0320498, 0.0323898, 0.0326239, 0.0327414", \
            "0.0313105, 0.031376, 0.0315521, 0.0318845, 0.0322254, 0.0324391, 0.0325598", \
            "0.0311161, 0.0311801, 0.0313526, 0.0316808, 0.0320237, 0.0322352, 0.0323448", \
            "0.0309118, 0.0309705, 0.0311268, 0.0314316, 0.0317777, 0.0320067, 0.0321337", \
            "0.030773, 0.0308102, 0.0309219, 0.0311727, 0.0315201, 0.0318003, 0.031969", \
            "0.031124, 0.0311234, 0.0311642, 0.0313208, 0.0316211, 0.0319387, 0.0321502", \
            "0.0327527, 0.0326932, 0.0326331, 0.0326518, 0.0328332, 0.0331295, 0.0333812");
        }
      }
      internal_power () {
        related_pin : "GATE";
        rise_power ("energy_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133516, 0.00356533, 0.00952062, 0.0254232, 0.0678884, 0.181284");
          values ("0.0443224, 0.0443873, 0.0445211, 0.0447381, 0.0449914, 0.0452117, 0.0452376", \
            "0.0441805, 0.0442452, 0.0443794, 0.0445971, 0.0448516, 0.0450528, 0.0450966", \
            "0.0439526, 0.0440174, 0.0441523, 0.0443712, 0.0446275, 0.0448305, 0.045039", \
            "0.0437705, 0.0438357, 0.0439718, 0.0441942, 0.0444546, 0.0446464, 0.0448016", \
            "0.0438931, 0.0439587, 0.0440964, 0.0443215, 0.0445854, 0.0447821, 0.0449044", \
            "0.0444574, 0.0445235, 0.0446617, 0.0448882, 0.045151, 0.0453523, 0.0454854", \
            "0.0460926, 0.0461584, 0.0462957, 0.0465196, 0.0467763, 0.0469745, 0.0471061");
        }
        fall_power ("energy_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133516, 0.00356533, 0.00952062, 0.0254232, 0.0678884, 0.181284");
          values ("0.0422015, 0.0422957, 0.0425133, 0.0428551, 0.0431352, 0.043306, 0.0432489", \
            "0.0420626, 0.0421564, 0.0423744, 0.0427182, 0.0429991, 0.0431462, 0.0431039", \
            "0.0417634, 0.0418566, 0.0420747, 0.0424219, 0.0427048, 0.0428456, 0.042968", \
            "0.0412869, 0.041379, 0.0415952, 0.0419444, 0.0422379, 0.0423804, 0.0425515", \
            "0.0409409, 0.0410297, 0.0412379, 0.041581, 0.0418883, 0.0420369, 0.0421233", \
            "0.0410368, 0.0411192, 0.0413124, 0.0416393, 0.0419575, 0.042132, 0.0422261", \
            "0.0422688, 0.042338, 0.0425039, 0.0428026, 0.0431314, 0.0433437, 0.0434624");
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
