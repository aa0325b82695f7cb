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
      capacitance : 0.0110359;
      rise_capacitance : 0.0110359;
      fall_capacitance : 0.0110357;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Y") {
      direction : output;
      function : "(!A)";
      max_capacitance : 0.725137;
      max_transition : 1.47371;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.002, 0.00534066, 0.0142613, 0.0380825, 0.101693, 0.271553, 0.725137");
          values ("0.0207201, 0.0259597, 0.0392326, 0.0732902, 0.162847, 0.401101, 1.03764", \
            "0.0262654, 0.0313621, 0.0446154, 0.0789075, 0.168771, 0.40726, 1.04307", \
            "0.0394494, 0.0451677, 0.0580988, 0.0923227, 0.182455, 0.421324, 1.05756", \
            "0.0612758, 0.0704685, 0.0889963, 0.124391, 0.21441, 0.453577, 1.0904", \
            "0.096852, 0.111782, 0.141698, 0.194855, 0.28928, 0.528249, 1.16542", \
            "0.156522, 0.179979, 0.227985, 0.313877, 0.454404, 0.701736, 1.33851", \
            "0.264452, 0.299297, 0.372717, 0.509159, 0.735796, 1.09182, 1.73921");
        }
        rise_transition ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.002, 0.00534066, 0.0142613, 0.0380825, 0.101693, 0.271553, 0.725137");
          values ("0.0152793, 0.0219595, 0.0397911, 0.0873893, 0.214474, 0.553815, 1.45997", \
            "0.0152813, 0.0219593, 0.0397897, 0.0873894, 0.214476, 0.553811, 1.45997", \
            "0.0201559, 0.0249709, 0.0403923, 0.0873913, 0.214471, 0.553818, 1.45997", \
            "0.0331214, 0.0390772, 0.051545, 0.0902715, 0.214474, 0.553812, 1.45997", \
            "0.055608, 0.0647434, 0.083106, 0.117931, 0.220918, 0.553823, 1.45997", \
            "0.0928659, 0.108142, 0.13817, 0.190402, 0.282565, 0.564526, 1.45998", \
            "0.155766, 0.179548, 0.228832, 0.315491, 0.453219, 0.694682, 1.47371");
        }
        cell_fall ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.002, 0.00534066, 0.0142613, 0.0380825, 0.101693, 0.271553, 0.725137");
          values ("0.0142341, 0.017208, 0.0247269, 0.044104, 0.0952448, 0.231368, 0.595588", \
            "0.0186988, 0.0217287, 0.029345, 0.0488848, 0.100166, 0.236468, 0.600165", \
            "0.0252375, 0.030121, 0.0401081, 0.0600662, 0.111492, 0.247969, 0.611702", \
            "0.0325847, 0.0402901, 0.0560388, 0.0847216, 0.137804, 0.274355, 0.638384", \
            "0.0372913, 0.0495465, 0.0745215, 0.119784, 0.195879, 0.335487, 0.699466", \
            "0.0292804, 0.0486335, 0.0882261, 0.160022, 0.279919, 0.473588, 0.840719", \
            "-0.0166779, 0.0132256, 0.0749916, 0.188246, 0.378205, 0.682639, 1.16679");
        }
        fall_transition ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.002, 0.00534066, 0.0142613, 0.0380825, 0.101693, 0.271553, 0.725137");
          values ("0.0079425, 0.0114656, 0.0208806, 0.0460368, 0.113216, 0.292612, 0.77168", \
            "0.0091457, 0.0120554, 0.0208821, 0.0460385, 0.113214, 0.292607, 0.771684", \
            "0.0150095, 0.0182018, 0.0250777, 0.0467282, 0.113216, 0.292622, 0.77169", \
            "0.0254878, 0.030258, 0.0400817, 0.0589386, 0.115301, 0.292617, 0.771679", \
            "0.0440856, 0.0515954, 0.0666453, 0.0941769, 0.143865, 0.296224, 0.771704", \
            "0.0771499, 0.0890957, 0.112917, 0.15539, 0.227557, 0.357305, 0.775698", \
            "0.137764, 0.156413, 0.194117, 0.261379, 0.372709, 0.555838, 0.899187");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.002, 0.00534066, 0.0142613, 0.0380825, 0.101693, 0.271553, 0.725137");
          values ("0.0127097, 0.0133593, 0.0142334, 0.014946, 0.0153096, 0.0155347, 0.0155862", \
            "0.0117884, 0.0123016, 0.0132087, 0.0142599, 0.0149846, 0.0152254, 0.0155616", \
            "0.0112397, 0.0115448, 0.0121914, 0.0132557, 0.0143566, 0.0149998, 0.0148101", \
            "0.0111742, 0.0112923, 0.0116055, 0.0122981, 0.0134178, 0.0144736, 0.014913", \
            "0.0119087, 0.0118411, 0.0118002, 0.0119607, 0.0125708, 0.0136438, 0.014555", \
            "0.0145375, 0.0141944, 0.0136621, 0.0130686, 0.0127411, 0.0130523, 0.0139294", \
            "0.022129, 0.0212267, 0.0197526, 0.0178425, 0.015823, 0.0143103, 0.013895");
        }
        fall_power ("energy_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.002, 0.00534066, 0.0142613, 0.0380825, 0.101693, 0.271553, 0.725137");
          values ("0.0127982, 0.0133447, 0.0139901, 0.0144226, 0.0145581, 0.0147983, 0.0148764", \
            "0.0115435, 0.0121938, 0.0131536, 0.0139934, 0.0144219, 0.0144151, 0.0147106", \
            "0.0103754, 0.0109156, 0.0119387, 0.0131824, 0.0140542, 0.014404, 0.0137779", \
            "0.00977509, 0.010064, 0.0107581, 0.0120133, 0.013328, 0.01412, 0.0142395", \
            "0.0101264, 0.0101464, 0.0103424, 0.0110234, 0.0123029, 0.0135247, 0.0141291", \
            "0.0125072, 0.0121564, 0.0116787, 0.0113764, 0.0117295, 0.0127884, 0.0137579", \
            "0.0200997, 0.0191137, 0.0174439, 0.0153883, 0.013709, 0.0131337, 0.013581");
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
