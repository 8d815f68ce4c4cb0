/* ----------------------------------------------------------------------
   fabiser_ss_1p08V_125C.lib   Liberty of the fabiser cells
   ----------------------------------------------------------------------
   Written by char/characterise.tcl from the extracted netlists, do not edit. */

library (fabiser_ss_1p08V_125C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);

  nom_process : 1;
  nom_voltage : 1.08;
  nom_temperature : 125;
  operating_conditions (fabiser_ss_1p08V_125C) {
    process : 1;
    voltage : 1.08;
    temperature : 125;
  }
  default_operating_conditions : fabiser_ss_1p08V_125C;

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
    cell_leakage_power : 468.243;
    leakage_power () {
      value : 419.153;
      when : "!IN1&!IN2";
    }
    leakage_power () {
      value : 289.296;
      when : "IN1&IN2";
    }
    leakage_power () {
      value : 496.721;
      when : "!IN1&IN2&!OUT";
    }
    leakage_power () {
      value : 482.021;
      when : "!IN1&IN2&OUT";
    }
    leakage_power () {
      value : 626.747;
      when : "IN1&!IN2&!OUT";
    }
    leakage_power () {
      value : 495.521;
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
      capacitance : 0.00210512;
      rise_capacitance : 0.00210198;
      rise_capacitance_range (0.00201333, 0.00222122);
      fall_capacitance : 0.00210825;
      fall_capacitance_range (0.0020119, 0.00224054);
      max_transition : 1.2;
    }
    pin (IN2) {
      direction : input;
      capacitance : 0.00222321;
      rise_capacitance : 0.00222611;
      rise_capacitance_range (0.00186678, 0.00290063);
      fall_capacitance : 0.00222031;
      fall_capacitance_range (0.00181674, 0.00289809);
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
            "0.0716054, 0.111068, 0.188362, 0.568977, 1.95673", \
            "0.0802784, 0.119687, 0.196932, 0.577427, 1.96506", \
            "0.112002, 0.150313, 0.226954, 0.606853, 1.99409", \
            "0.207865, 0.256133, 0.335814, 0.708836, 2.0928", \
            "0.420167, 0.491199, 0.606591, 1.02113, 2.3823" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.04, 0.12, 0.4, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.04, 0.15");
          values ( \
            "0.105997, 0.165033, 0.274722, 0.776041, 2.49661", \
            "0.105802, 0.164891, 0.27459, 0.775865, 2.49646", \
            "0.109933, 0.165638, 0.274371, 0.77571, 2.49624", \
            "0.170822, 0.211008, 0.299167, 0.775614, 2.4961", \
            "0.342011, 0.387413, 0.468333, 0.850719, 2.49603" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.04, 0.12, 0.4, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.04, 0.15");
          values ( \
            "0.050541, 0.076216, 0.127135, 0.38191, 1.30665", \
            "0.0594895, 0.0851155, 0.135993, 0.390651, 1.31532", \
            "0.0919481, 0.117836, 0.168502, 0.422863, 1.34741", \
            "0.169492, 0.212734, 0.277972, 0.534745, 1.45869", \
            "0.292612, 0.375799, 0.493765, 0.848936, 1.77813" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.04, 0.12, 0.4, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.04, 0.15");
          values ( \
            "0.0477719, 0.0836402, 0.153851, 0.490877, 1.62736", \
            "0.0476313, 0.0835546, 0.153739, 0.490737, 1.62725", \
            "0.0544967, 0.0860959, 0.153679, 0.490617, 1.62709", \
            "0.106683, 0.134593, 0.185811, 0.491398, 1.62699", \
            "0.249278, 0.283387, 0.34133, 0.584726, 1.62711" \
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
            "0.0763348, 0.117401, 0.195933, 0.57775, 1.96399", \
            "0.0836596, 0.124768, 0.203504, 0.585581, 1.97188", \
            "0.117544, 0.156683, 0.234735, 0.616763, 2.00309", \
            "0.232764, 0.281976, 0.358216, 0.730265, 2.11307", \
            "0.489956, 0.564639, 0.68505, 1.08825, 2.43902" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.04, 0.12, 0.4, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.04, 0.15");
          values ( \
            "0.107457, 0.16557, 0.274884, 0.776056, 2.49659", \
            "0.106935, 0.165352, 0.27473, 0.775889, 2.49644", \
            "0.110498, 0.164868, 0.274399, 0.775727, 2.49624", \
            "0.191585, 0.224295, 0.304031, 0.775601, 2.4961", \
            "0.405595, 0.452514, 0.527358, 0.865577, 2.496" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.04, 0.12, 0.4, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.04, 0.15");
          values ( \
            "0.0561491, 0.0827829, 0.134309, 0.388072, 1.31024", \
            "0.0644927, 0.0911581, 0.142795, 0.396633, 1.31879", \
            "0.0988613, 0.124833, 0.176195, 0.429959, 1.3521", \
            "0.177745, 0.225189, 0.293505, 0.547188, 1.46807", \
            "0.293774, 0.383263, 0.511989, 0.885355, 1.80312" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.04, 0.12, 0.4, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.04, 0.15");
          values ( \
            "0.0482008, 0.0838361, 0.153925, 0.490889, 1.62735", \
            "0.0479932, 0.0837555, 0.153833, 0.490762, 1.62724", \
            "0.054524, 0.0854027, 0.153637, 0.490633, 1.6271", \
            "0.117398, 0.145574, 0.192088, 0.490958, 1.62699", \
            "0.280166, 0.321576, 0.38538, 0.61107, 1.62693" \
          );
        }
      }
      internal_power () {
        related_pin : "IN1";
        rise_power (energy_5x5) {
          index_1 ("0.02, 0.04, 0.12, 0.4, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.04, 0.15");
          values ( \
            "0.00866373, 0.00927542, 0.0104454, 0.0157552, 0.0313793", \
            "0.00866269, 0.00927309, 0.0104411, 0.0157472, 0.031379", \
            "0.00873314, 0.00933046, 0.010479, 0.0157536, 0.031424", \
            "0.00966466, 0.0101791, 0.0111333, 0.0160184, 0.0316864", \
            "0.0126741, 0.0132496, 0.0142294, 0.0182118, 0.0328941" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.02, 0.04, 0.12, 0.4, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.04, 0.15");
          values ( \
            "0.00351621, 0.00359755, 0.00380558, 0.00492116, 0.00875045", \
            "0.00349159, 0.0035737, 0.00378088, 0.00489395, 0.00872475", \
            "0.00346426, 0.00356105, 0.00376847, 0.0048616, 0.00869051", \
            "0.00363796, 0.00375786, 0.0039558, 0.00491316, 0.0086759", \
            "0.00431716, 0.00449764, 0.00475973, 0.00559818, 0.0088918" \
          );
        }
      }
      internal_power () {
        related_pin : "IN2";
        rise_power (energy_5x5) {
          index_1 ("0.02, 0.04, 0.12, 0.4, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.04, 0.15");
          values ( \
            "0.00861056, 0.00926998, 0.0104948, 0.0158672, 0.0313792", \
            "0.00856301, 0.00923931, 0.0104805, 0.0158736, 0.0314059", \
            "0.00856415, 0.00923702, 0.0104764, 0.0158807, 0.0314743", \
            "0.0098227, 0.0102953, 0.0112163, 0.01615, 0.0317397", \
            "0.0137015, 0.0142953, 0.0152376, 0.0187749, 0.0330537" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.02, 0.04, 0.12, 0.4, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.04, 0.15");
          values ( \
            "0.00414698, 0.00425076, 0.0044827, 0.00562274, 0.00946051", \
            "0.00412956, 0.00424417, 0.00448461, 0.00563372, 0.00947644", \
            "0.00406311, 0.00422132, 0.00448206, 0.00563992, 0.00949028", \
            "0.00419583, 0.00439234, 0.00466228, 0.00572264, 0.00951797", \
            "0.00490299, 0.00515837, 0.00552867, 0.00655534, 0.00982095" \
          );
        }
      }
    }
  }
}
