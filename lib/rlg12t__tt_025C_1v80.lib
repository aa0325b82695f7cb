/* rlg12t__tt_025C_1v80: written by the relatchgen characteriser (python3 -m char) from ngspice runs
   on the netlists of signoff extract. Remake it with make lib; do not edit it. */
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
