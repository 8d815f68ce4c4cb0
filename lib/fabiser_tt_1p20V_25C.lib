/* ----------------------------------------------------------------------
   fabiser_tt_1p20V_25C.lib   Liberty of the fabiser cells
   ----------------------------------------------------------------------
   Written by char/characterise.tcl from the extracted netlists, do not edit. */

library (fabiser_tt_1p20V_25C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);

  nom_process : 1;
  nom_voltage : 1.20;
  nom_temperature : 25;
  operating_conditions (fabiser_tt_1p20V_25C) {
    process : 1;
    voltage : 1.20;
    temperature : 25;
  }
  default_operating_conditions : fabiser_tt_1p20V_25C;

  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;

  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  default_max_transition : 1.2;
  default_max_capacitance : 0.15;

  lu_table_template (delay_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.04, 0.12, 0.4, 1.2");
    index_2 ("0.001, 0.004, 0.01, 0.04, 0.15");
  }
  power_lut_template (energy_5x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.04, 0.12, 0.4, 1.2");
    index_2 ("0.001, 0.004, 0.01, 0.04, 0.15");
  }

  cell (fabiser_celem_1) {
    area : 11.2896;
    cell_leakage_power : 123.294;
    leakage_power () {
      value : 98.0581;
      when : "!IN1&!IN2";
    }
    leakage_power () {
      value : 131.393;
      when : "IN1&IN2";
    }
    leakage_power () {
      value : 164.408;
      when : "!IN1&IN2&!OUT";
    }
    leakage_power () {
      value : 92.1643;
      when : "!IN1&IN2&OUT";
    }
    leakage_power () {
      value : 140.121;
      when : "IN1&!IN2&!OUT";
    }
    leakage_power () {
      value : 113.617;
      when : "IN1&!IN2&OUT";
    }
    statetable ("IN1 IN2", "IQ") {
      table : "L L : - : H ,\
               H H : - : L ,\
               L H : - : N ,\
               H L : - : N";
    }
    pin (IQ) {
      direction : internal;
      internal_node : "IQ";
    }
    pin (IN1) {
      direction : input;
      capacitance : 0.00219925;
      rise_capacitance : 0.00219663;
      rise_capacitance_range (0.00210172, 0.00231824);
      fall_capacitance : 0.00220187;
      fall_capacitance_range (0.00210283, 0.00233547);
      max_transition : 1.2;
    }
    pin (IN2) {
      direction : input;
      capacitance : 0.00229228;
      rise_capacitance : 0.00229439;
      rise_capacitance_range (0.00192167, 0.00299781);
      fall_capacitance : 0.00229016;
      fall_capacitance_range (0.00187184, 0.00299809);
      max_transition : 1.2;
    }
    pin (OUT) {
      direction : output;
      state_function : "IQ";
      max_capacitance : 0.15;
      timing () {
        related_pin : "IN1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.02, 0.04, 0.12, 0.4, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.04, 0.15");
          values ( \
            "0.049861, 0.0760665, 0.127276, 0.378929, 1.29383", \
            "0.0574354, 0.0834414, 0.134548, 0.386086, 1.30089", \
            "0.0872394, 0.112529, 0.162344, 0.412681, 1.32694", \
            "0.169436, 0.205283, 0.264684, 0.510141, 1.41866", \
            "0.361128, 0.412087, 0.496737, 0.805517, 1.69524" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.04, 0.12, 0.4, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.04, 0.15");
          values ( \
            "0.0751937, 0.113269, 0.184143, 0.505985, 1.62609", \
            "0.075207, 0.113127, 0.184087, 0.505904, 1.62596", \
            "0.0856491, 0.118548, 0.185094, 0.505853, 1.62586", \
            "0.151562, 0.17852, 0.229887, 0.511771, 1.62582", \
            "0.301181, 0.337023, 0.396738, 0.640007, 1.63481" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.04, 0.12, 0.4, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.04, 0.15");
          values ( \
            "0.0337731, 0.0492009, 0.07972, 0.23179, 0.78759", \
            "0.0417082, 0.0570658, 0.0875391, 0.239541, 0.795283", \
            "0.0680476, 0.0867458, 0.117832, 0.269551, 0.825143", \
            "0.120705, 0.155439, 0.206041, 0.375008, 0.929567", \
            "0.19178, 0.257807, 0.352774, 0.629577, 1.23041" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.04, 0.12, 0.4, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.04, 0.15");
          values ( \
            "0.0292924, 0.0510909, 0.0937774, 0.296709, 0.975536", \
            "0.0299936, 0.0510128, 0.0937122, 0.296649, 0.975466", \
            "0.0426038, 0.0592598, 0.0967058, 0.296619, 0.975398", \
            "0.0940871, 0.112624, 0.145556, 0.309314, 0.975377", \
            "0.225894, 0.249994, 0.290456, 0.446764, 1.00169" \
          );
        }
      }
      timing () {
        related_pin : "IN2";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.02, 0.04, 0.12, 0.4, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.04, 0.15");
          values ( \
            "0.0526456, 0.0799543, 0.132145, 0.384841, 1.29955", \
            "0.0601251, 0.0872022, 0.139395, 0.392266, 1.30702", \
            "0.0963992, 0.120504, 0.170684, 0.422298, 1.33677", \
            "0.201156, 0.238106, 0.296899, 0.536024, 1.44311", \
            "0.450273, 0.503803, 0.592471, 0.900931, 1.76816" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.04, 0.12, 0.4, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.04, 0.15");
          values ( \
            "0.0761072, 0.113601, 0.184247, 0.505996, 1.62605", \
            "0.0753989, 0.113358, 0.184148, 0.505913, 1.62595", \
            "0.0884227, 0.1189, 0.184311, 0.505856, 1.62586", \
            "0.174204, 0.198622, 0.242178, 0.510421, 1.62581", \
            "0.366543, 0.405415, 0.465247, 0.676971, 1.63094" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.04, 0.12, 0.4, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.04, 0.15");
          values ( \
            "0.0372611, 0.0532859, 0.0842338, 0.2363, 0.790443", \
            "0.045487, 0.0614409, 0.0924184, 0.244521, 0.798657", \
            "0.0749504, 0.0944496, 0.125243, 0.276942, 0.830952", \
            "0.12908, 0.167679, 0.223025, 0.392456, 0.944129", \
            "0.199672, 0.269826, 0.373133, 0.674977, 1.27386" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.04, 0.12, 0.4, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.04, 0.15");
          values ( \
            "0.0294435, 0.0512622, 0.0938326, 0.296726, 0.975537", \
            "0.0294299, 0.0510799, 0.0937475, 0.296661, 0.975465", \
            "0.0446275, 0.0598008, 0.0962199, 0.296623, 0.975403", \
            "0.103937, 0.124864, 0.157801, 0.310995, 0.975372", \
            "0.249781, 0.281947, 0.330514, 0.490132, 1.00601" \
          );
        }
      }
      internal_power () {
        related_pin : "IN1";
        rise_power (energy_5x5) {
          index_1 ("0.02, 0.04, 0.12, 0.4, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.04, 0.15");
          values ( \
            "0.0111841, 0.0120275, 0.0136612, 0.0211882, 0.0463426", \
            "0.0111895, 0.0120316, 0.0136601, 0.0211771, 0.0463215", \
            "0.0115902, 0.0123453, 0.0138744, 0.0212479, 0.0463241", \
            "0.0139602, 0.0146978, 0.0160045, 0.0222596, 0.0466157", \
            "0.0204973, 0.0214092, 0.0228985, 0.0287222, 0.0493525" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.02, 0.04, 0.12, 0.4, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.04, 0.15");
          values ( \
            "0.00433199, 0.00443375, 0.00470125, 0.00616968, 0.0113242", \
            "0.0043124, 0.00441685, 0.00468029, 0.00614148, 0.0112948", \
            "0.00434361, 0.00446357, 0.00472391, 0.00612899, 0.0112584", \
            "0.00478985, 0.00497483, 0.0052729, 0.00644742, 0.0113126", \
            "0.00621338, 0.00649587, 0.00692089, 0.00823815, 0.0122052" \
          );
        }
      }
      internal_power () {
        related_pin : "IN2";
        rise_power (energy_5x5) {
          index_1 ("0.02, 0.04, 0.12, 0.4, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.04, 0.15");
          values ( \
            "0.0110382, 0.0119669, 0.0136933, 0.0213315, 0.0464562", \
            "0.0109869, 0.0119282, 0.0136699, 0.021335, 0.0464697", \
            "0.0114397, 0.0122297, 0.0138414, 0.0213873, 0.046495", \
            "0.0146752, 0.0153704, 0.0165164, 0.0225327, 0.0468356", \
            "0.0231162, 0.0241037, 0.0256181, 0.0307871, 0.0501556" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.02, 0.04, 0.12, 0.4, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.04, 0.15");
          values ( \
            "0.00519106, 0.00532562, 0.00562796, 0.00713491, 0.0123029", \
            "0.0051522, 0.00530889, 0.00562417, 0.00714187, 0.012316", \
            "0.00511165, 0.00531807, 0.00565827, 0.00715956, 0.0123287", \
            "0.00551925, 0.00581761, 0.00623693, 0.00752688, 0.0124381", \
            "0.00706486, 0.00744001, 0.00801136, 0.00968665, 0.0135591" \
          );
        }
      }
    }
  }
}
