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
      capacitance : 0.0114537;
      rise_capacitance : 0.0114537;
      fall_capacitance : 0.0114531;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Y") {
      direction : output;
      function : "(!A)";
      max_capacitance : 0.725137;
      max_transition : 1.33256;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.002, 0.00534066, 0.0142613, 0.0380825, 0.101693, 0.271553, 0.725137");
          values ("0.0178822, 0.0225403, 0.0344558, 0.0649721, 0.14481, 0.35683, 0.922896", \
            "0.0231343, 0.0275659, 0.0392706, 0.0698677, 0.150025, 0.362309, 0.927747", \
            "0.0339807, 0.0397584, 0.0517278, 0.0819821, 0.162229, 0.374907, 0.940948", \
            "0.0511828, 0.0599113, 0.0778549, 0.111448, 0.19118, 0.403943, 0.97052", \
            "0.080302, 0.0932513, 0.120407, 0.170918, 0.259751, 0.471681, 1.03834", \
            "0.134726, 0.152742, 0.191876, 0.267818, 0.400544, 0.63027, 1.19543", \
            "0.245017, 0.269204, 0.322864, 0.431227, 0.6306, 0.967682, 1.56121");
        }
        rise_transition ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.002, 0.00534066, 0.0142613, 0.0380825, 0.101693, 0.271553, 0.725137");
          values ("0.0131103, 0.0190426, 0.0348795, 0.0771439, 0.189984, 0.491286, 1.29588", \
            "0.0137038, 0.0190514, 0.0348801, 0.0771457, 0.189984, 0.491291, 1.29588", \
            "0.0204482, 0.0241865, 0.0368382, 0.0771461, 0.189986, 0.491276, 1.29586", \
            "0.0315839, 0.0377163, 0.0507771, 0.0829839, 0.189987, 0.491284, 1.29586", \
            "0.0501782, 0.0596808, 0.0789872, 0.11493, 0.202444, 0.491299, 1.29588", \
            "0.0817, 0.0952483, 0.12483, 0.179708, 0.274094, 0.514036, 1.29589", \
            "0.145044, 0.161581, 0.201063, 0.283553, 0.428058, 0.669119, 1.33256");
        }
        cell_fall ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.002, 0.00534066, 0.0142613, 0.0380825, 0.101693, 0.271553, 0.725137");
          values ("0.0105644, 0.012675, 0.0180275, 0.0317853, 0.0680149, 0.164374, 0.422306", \
            "0.0135401, 0.0163447, 0.0220794, 0.0359119, 0.0722373, 0.168717, 0.426462", \
            "0.0161688, 0.0204657, 0.0293338, 0.0457067, 0.0820198, 0.178619, 0.436161", \
            "0.0163226, 0.0228708, 0.036437, 0.0615915, 0.105022, 0.201398, 0.459016", \
            "0.00824706, 0.0180631, 0.0385744, 0.0769777, 0.143346, 0.254717, 0.511707", \
            "-0.0221888, -0.00761067, 0.0229128, 0.0806878, 0.18187, 0.350703, 0.634657", \
            "-0.108832, -0.0876093, -0.0426052, 0.0431369, 0.195237, 0.452543, 0.875395");
        }
        fall_transition ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.002, 0.00534066, 0.0142613, 0.0380825, 0.101693, 0.271553, 0.725137");
          values ("0.00553492, 0.00796491, 0.0146207, 0.0324037, 0.0798911, 0.206698, 0.545367", \
            "0.008247, 0.0100994, 0.0154567, 0.0324057, 0.0798829, 0.206686, 0.545355", \
            "0.0134729, 0.0163261, 0.0223132, 0.0357306, 0.0798872, 0.206717, 0.545362", \
            "0.0226024, 0.0269703, 0.035872, 0.0525313, 0.0880851, 0.206685, 0.545315", \
            "0.0384498, 0.0450589, 0.0587149, 0.0838485, 0.127528, 0.223276, 0.545334", \
            "0.0686889, 0.0780484, 0.0979648, 0.136015, 0.202096, 0.313112, 0.575166", \
            "0.130937, 0.143428, 0.171188, 0.22611, 0.325753, 0.493552, 0.77219");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.002, 0.00534066, 0.0142613, 0.0380825, 0.101693, 0.271553, 0.725137");
          values ("0.0135713, 0.0143533, 0.0155956, 0.016825, 0.0175511, 0.017986, 0.0179655", \
            "0.0127227, 0.013215, 0.0142086, 0.015657, 0.0169161, 0.0174516, 0.0179985", \
            "0.012459, 0.01268, 0.0132225, 0.01432, 0.0158352, 0.0169839, 0.0170666", \
            "0.0130687, 0.0130425, 0.0131179, 0.0135487, 0.0146166, 0.0160764, 0.0169671", \
            "0.0156278, 0.015265, 0.014742, 0.0142646, 0.0142606, 0.0150936, 0.0163241", \
            "0.0234308, 0.0223513, 0.0206866, 0.018664, 0.0167361, 0.0156474, 0.0158535", \
            "0.0449238, 0.042474, 0.0382879, 0.0329273, 0.0271951, 0.0218892, 0.0183557");
        }
        fall_power ("energy_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.002, 0.00534066, 0.0142613, 0.0380825, 0.101693, 0.271553, 0.725137");
          values ("0.0145576, 0.0152465, 0.0161206, 0.0167498, 0.0169568, 0.0173039, 0.0174064", \
            "0.0130631, 0.0138037, 0.0149848, 0.0161294, 0.0167645, 0.0168235, 0.017193", \
            "0.0118871, 0.0124172, 0.0135249, 0.0150396, 0.0162303, 0.0167654, 0.015867", \
            "0.0117114, 0.0118818, 0.0124382, 0.0137041, 0.015282, 0.016349, 0.0166444", \
            "0.0136875, 0.0133287, 0.0130035, 0.0131896, 0.014283, 0.0156483, 0.0164222", \
            "0.0213703, 0.020047, 0.0179923, 0.0159696, 0.0149868, 0.0153806, 0.0161945", \
            "0.0432119, 0.0405588, 0.0355642, 0.0286683, 0.0224384, 0.0186914, 0.0173613");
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
