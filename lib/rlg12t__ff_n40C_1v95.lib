/* rlg12t__ff_n40C_1v95: written by the relatchgen characteriser (python3 -m char) from ngspice runs
   on the netlists of signoff extract. Remake it with make lib; do not edit it. */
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
