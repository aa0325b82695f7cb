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
      capacitance : 0.0112783;
      rise_capacitance : 0.0112781;
      fall_capacitance : 0.0112783;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Y") {
      direction : output;
      function : "(!A)";
      max_capacitance : 0.725137;
      max_transition : 1.47391;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.002, 0.00534066, 0.0142613, 0.0380825, 0.101693, 0.271553, 0.725137");
          values ("0.0210655, 0.0263235, 0.0396243, 0.0737084, 0.163281, 0.401543, 1.03808", \
            "0.026588, 0.0316993, 0.0449795, 0.0793056, 0.169195, 0.407697, 1.04351", \
            "0.0398354, 0.0454855, 0.0584352, 0.0926907, 0.182858, 0.421752, 1.058", \
            "0.0618014, 0.0709263, 0.0893728, 0.124731, 0.214783, 0.453986, 1.09083", \
            "0.0976074, 0.112427, 0.142204, 0.195239, 0.289624, 0.528629, 1.16583", \
            "0.157589, 0.180897, 0.228701, 0.314394, 0.454782, 0.702084, 1.33889", \
            "0.265922, 0.300569, 0.373719, 0.509889, 0.7363, 1.09219, 1.73957");
        }
        rise_transition ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.002, 0.00534066, 0.0142613, 0.0380825, 0.101693, 0.271553, 0.725137");
          values ("0.0155044, 0.0221826, 0.0400148, 0.0876135, 0.214699, 0.554041, 1.46019", \
            "0.0155052, 0.022183, 0.0400151, 0.0876148, 0.214699, 0.554038, 1.46019", \
            "0.0202513, 0.0251024, 0.0405745, 0.087612, 0.214699, 0.554041, 1.4602", \
            "0.0333093, 0.0392324, 0.0516556, 0.0904464, 0.214694, 0.554033, 1.4602", \
            "0.0559236, 0.0649858, 0.0832693, 0.118034, 0.221095, 0.554045, 1.4602", \
            "0.0934267, 0.10858, 0.138448, 0.190565, 0.282677, 0.564706, 1.4602", \
            "0.156637, 0.18028, 0.229353, 0.315782, 0.453371, 0.694795, 1.47391");
        }
        cell_fall ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.002, 0.00534066, 0.0142613, 0.0380825, 0.101693, 0.271553, 0.725137");
          values ("0.0144649, 0.0174446, 0.0249722, 0.0443569, 0.0955024, 0.231628, 0.595848", \
            "0.018945, 0.021954, 0.0295814, 0.0491334, 0.100421, 0.236727, 0.600425", \
            "0.0255511, 0.0304062, 0.040357, 0.0603048, 0.111742, 0.248224, 0.611961", \
            "0.0330085, 0.0406637, 0.0563521, 0.0849778, 0.138046, 0.274606, 0.638642", \
            "0.0378936, 0.0500643, 0.0749376, 0.120107, 0.196136, 0.33573, 0.699719", \
            "0.0301504, 0.0493776, 0.0888058, 0.160451, 0.280239, 0.473838, 0.840964", \
            "-0.015421, 0.0142949, 0.0758195, 0.188838, 0.378625, 0.682951, 1.16703");
        }
        fall_transition ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.002, 0.00534066, 0.0142613, 0.0380825, 0.101693, 0.271553, 0.725137");
          values ("0.00806128, 0.0115822, 0.0209994, 0.0461506, 0.11333, 0.292734, 0.771796", \
            "0.00920702, 0.0121346, 0.020998, 0.0461536, 0.113336, 0.29273, 0.771804", \
            "0.015103, 0.0182728, 0.0251271, 0.0468195, 0.113338, 0.292738, 0.77181", \
            "0.0256332, 0.0303663, 0.040153, 0.0589744, 0.115395, 0.292738, 0.7718", \
            "0.0443357, 0.0517855, 0.0667644, 0.0942397, 0.143903, 0.296323, 0.771823", \
            "0.0775596, 0.0894202, 0.113132, 0.155507, 0.227608, 0.35735, 0.775806", \
            "0.138434, 0.156939, 0.194488, 0.261591, 0.372814, 0.555882, 0.899238");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.002, 0.00534066, 0.0142613, 0.0380825, 0.101693, 0.271553, 0.725137");
          values ("0.0129821, 0.0136542, 0.0145614, 0.0153026, 0.0156821, 0.0159136, 0.0158752", \
            "0.0120284, 0.0125588, 0.0134986, 0.0145896, 0.015344, 0.0156004, 0.0159423", \
            "0.0114568, 0.0117727, 0.0124424, 0.0135462, 0.0146907, 0.0153615, 0.0151796", \
            "0.0113775, 0.011502, 0.0118289, 0.0125492, 0.013713, 0.014813, 0.015277", \
            "0.0121013, 0.0120385, 0.0120064, 0.0121841, 0.0128259, 0.0139458, 0.0148993", \
            "0.0147157, 0.0143793, 0.0138558, 0.0132744, 0.012967, 0.0133127, 0.0142384", \
            "0.0222817, 0.0213919, 0.0199324, 0.0180353, 0.0160297, 0.0145389, 0.014156");
        }
        fall_power ("energy_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.002, 0.00534066, 0.0142613, 0.0380825, 0.101693, 0.271553, 0.725137");
          values ("0.0130927, 0.0136501, 0.014311, 0.0147552, 0.0148974, 0.0151396, 0.0152201", \
            "0.0118126, 0.0124748, 0.0134575, 0.0143152, 0.014756, 0.0147555, 0.0150534", \
            "0.010612, 0.0111616, 0.0122116, 0.0134839, 0.0143789, 0.0147387, 0.0141201", \
            "0.00998935, 0.0102857, 0.0109984, 0.012284, 0.0136323, 0.0144458, 0.01458", \
            "0.0103226, 0.0103488, 0.0105565, 0.0112611, 0.0125763, 0.0138326, 0.0144565", \
            "0.0126834, 0.0123415, 0.011874, 0.0115887, 0.0119701, 0.0130684, 0.0140687", \
            "0.0202483, 0.0192745, 0.0176204, 0.0155815, 0.0139217, 0.0133782, 0.0138691");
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
