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
      capacitance : 0.0112112;
      rise_capacitance : 0.0112112;
      fall_capacitance : 0.0112106;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Y") {
      direction : output;
      function : "(!A)";
      max_capacitance : 0.725137;
      max_transition : 1.33239;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.002, 0.00534066, 0.0142613, 0.0380825, 0.101693, 0.271553, 0.725137");
          values ("0.0175953, 0.0222387, 0.0341277, 0.0646143, 0.144433, 0.356441, 0.922508", \
            "0.0228635, 0.0272846, 0.0389688, 0.0695344, 0.149662, 0.361929, 0.927359", \
            "0.0336251, 0.0394361, 0.0514459, 0.0816771, 0.161891, 0.37454, 0.940567", \
            "0.0507207, 0.0595056, 0.0775175, 0.111163, 0.19087, 0.403599, 0.97015", \
            "0.0796987, 0.0927185, 0.119974, 0.170578, 0.259462, 0.471366, 1.03799", \
            "0.133957, 0.152061, 0.191312, 0.26738, 0.40021, 0.629979, 1.19511", \
            "0.244044, 0.268333, 0.322144, 0.430658, 0.630172, 0.96736, 1.56091");
        }
        rise_transition ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.002, 0.00534066, 0.0142613, 0.0380825, 0.101693, 0.271553, 0.725137");
          values ("0.0129102, 0.0188438, 0.0346807, 0.0769465, 0.189788, 0.49109, 1.29568", \
            "0.0135727, 0.0188633, 0.0346788, 0.0769447, 0.189788, 0.491094, 1.29568", \
            "0.0202671, 0.0240736, 0.0366837, 0.0769439, 0.189785, 0.49108, 1.29566", \
            "0.0313488, 0.0375229, 0.0506243, 0.0828304, 0.18979, 0.491081, 1.29566", \
            "0.0498079, 0.0593774, 0.0787786, 0.114779, 0.202287, 0.491101, 1.29568", \
            "0.081205, 0.0948047, 0.124491, 0.179489, 0.273949, 0.513868, 1.29569", \
            "0.144467, 0.161037, 0.200584, 0.283211, 0.427846, 0.668989, 1.33239");
        }
        cell_fall ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.002, 0.00534066, 0.0142613, 0.0380825, 0.101693, 0.271553, 0.725137");
          values ("0.0104041, 0.012511, 0.0178571, 0.0316082, 0.0678344, 0.164192, 0.422124", \
            "0.0133413, 0.0161607, 0.0219161, 0.0357395, 0.072058, 0.168535, 0.426279", \
            "0.0159188, 0.0202396, 0.0291371, 0.0455417, 0.0818453, 0.178439, 0.43598", \
            "0.0159917, 0.0225792, 0.0361943, 0.0613896, 0.104855, 0.201222, 0.458835", \
            "0.00779866, 0.0176733, 0.0382591, 0.0767305, 0.143146, 0.254548, 0.51153", \
            "-0.0228116, -0.00814441, 0.0224908, 0.0803673, 0.181626, 0.350509, 0.634486", \
            "-0.109694, -0.0883535, -0.0431869, 0.0427095, 0.194924, 0.452306, 0.875206");
        }
        fall_transition ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.002, 0.00534066, 0.0142613, 0.0380825, 0.101693, 0.271553, 0.725137");
          values ("0.00547519, 0.0078797, 0.0145351, 0.0323215, 0.07981, 0.20661, 0.545285", \
            "0.00818605, 0.0100612, 0.0153985, 0.0323209, 0.0798014, 0.206597, 0.545269", \
            "0.0133779, 0.0162514, 0.0222652, 0.0356779, 0.0798079, 0.206634, 0.545276", \
            "0.0224464, 0.0268495, 0.0357931, 0.0524874, 0.088031, 0.206606, 0.545227", \
            "0.038216, 0.0448642, 0.0585789, 0.083771, 0.12749, 0.223217, 0.545247", \
            "0.0683628, 0.0777692, 0.0977542, 0.13588, 0.202024, 0.313074, 0.575109", \
            "0.130511, 0.14305, 0.170894, 0.225901, 0.325625, 0.493487, 0.772159");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.002, 0.00534066, 0.0142613, 0.0380825, 0.101693, 0.271553, 0.725137");
          values ("0.0132836, 0.0140411, 0.0152413, 0.0164261, 0.017122, 0.0175446, 0.0175736", \
            "0.0124654, 0.0129426, 0.0139032, 0.0153008, 0.0165129, 0.0170202, 0.0175589", \
            "0.0122218, 0.0124329, 0.0129562, 0.0140141, 0.0154733, 0.0165765, 0.0166318", \
            "0.0128439, 0.0128118, 0.0128751, 0.0132821, 0.0143054, 0.0157078, 0.016562", \
            "0.0154211, 0.0150495, 0.0145152, 0.0140219, 0.0139905, 0.0147749, 0.0159467", \
            "0.0232583, 0.0221612, 0.0204774, 0.0184382, 0.0164924, 0.0153718, 0.0155207", \
            "0.0448067, 0.0423303, 0.0381087, 0.0327205, 0.0269682, 0.0216411, 0.0180752");
        }
        fall_power ("energy_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.002, 0.00534066, 0.0142613, 0.0380825, 0.101693, 0.271553, 0.725137");
          values ("0.0142157, 0.0148929, 0.0157487, 0.0163622, 0.0165602, 0.0169046, 0.0170072", \
            "0.0127535, 0.0134807, 0.0146428, 0.0157571, 0.0163755, 0.0164266, 0.016795", \
            "0.0116108, 0.0121299, 0.0132131, 0.0146932, 0.0158553, 0.0163743, 0.01547", \
            "0.0114634, 0.0116244, 0.0121644, 0.0133948, 0.0149328, 0.0159715, 0.0162499", \
            "0.0134704, 0.0130994, 0.0127579, 0.0129171, 0.013971, 0.0152948, 0.0160429", \
            "0.0211965, 0.0198547, 0.0177741, 0.0157263, 0.0147138, 0.0150632, 0.0158361", \
            "0.0430897, 0.0404142, 0.0353861, 0.0284538, 0.0221949, 0.0184132, 0.0170398");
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
