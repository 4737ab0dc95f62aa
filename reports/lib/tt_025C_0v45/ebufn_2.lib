library ("sky130_fd_sc_hd__yovmin__ebufn_2__tt_025C_0v45") {
  technology ( \
    "cmos" \
  );
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1nW";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit ( \
    1.0, \
    "pf" \
  );
  input_threshold_pct_rise : 50.0;
  input_threshold_pct_fall : 50.0;
  output_threshold_pct_rise : 50.0;
  output_threshold_pct_fall : 50.0;
  slew_lower_threshold_pct_rise : 20.0;
  slew_upper_threshold_pct_rise : 80.0;
  slew_lower_threshold_pct_fall : 20.0;
  slew_upper_threshold_pct_fall : 80.0;
  slew_derate_from_library : 1.0;
  default_max_transition : 1.5;
  nom_process : 1.0;
  nom_temperature : 25.0;
  nom_voltage : 0.45;
  default_cell_leakage_power : 0.0;
  default_input_pin_cap : 0.0;
  default_output_pin_cap : 0.0;
  default_inout_pin_cap : 0.0;
  default_fanout_load : 1.0;
  default_operating_conditions : "tt_025C_0v45";
  voltage_map ( \
    "VGND", \
    0.0 \
  );
  voltage_map ( \
    "VNB", \
    0.0 \
  );
  voltage_map ( \
    "VPB", \
    0.45 \
  );
  voltage_map ( \
    "VPWR", \
    0.45 \
  );
  operating_conditions ("tt_025C_0v45") {
    process : 1.0;
    temperature : 25.0;
    tree_type : "balanced_tree";
    voltage : 0.45;
  }
  lu_table_template ("del_1_2_2") {
    variable_1 : "input_net_transition";
    variable_2 : "total_output_net_capacitance";
    index_1 ( \
      "1, 2" \
    );
    index_2 ( \
      "1, 2" \
    );
  }
  cell ("sky130_fd_sc_hd__ebufn_2") {
    area : 11.2608;
    cell_leakage_power : 0.0007714552;
    leakage_power () {
      value : 0.000816471;
      when : "!A&!TE_B";
    }
    leakage_power () {
      value : 0.0007154955;
      when : "!A&TE_B";
    }
    leakage_power () {
      value : 0.000833895;
      when : "A&!TE_B";
    }
    leakage_power () {
      value : 0.0007199595;
      when : "A&TE_B";
    }
    pg_pin ("VGND") {
      pg_type : "primary_ground";
      related_bias_pin : "VNB";
      voltage_name : "VGND";
    }
    pg_pin ("VNB") {
      pg_type : "pwell";
      voltage_name : "VNB";
    }
    pg_pin ("VPB") {
      pg_type : "nwell";
      voltage_name : "VPB";
    }
    pg_pin ("VPWR") {
      pg_type : "primary_power";
      related_bias_pin : "VPB";
      voltage_name : "VPWR";
    }
    pin ("A") {
      capacitance : 0.001701742;
      rise_capacitance : 0.001694336;
      fall_capacitance : 0.001709149;
      clock : "false";
      direction : "input";
      max_transition : 5756.278;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("TE_B") {
      capacitance : 0.003160444;
      rise_capacitance : 0.003151133;
      fall_capacitance : 0.003169756;
      clock : "false";
      direction : "input";
      max_transition : 5756.278;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("Z") {
      direction : "output";
      max_capacitance : 0.0106732;
      function : "(A)";
      three_state : "(TE_B)";
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      timing () {
        related_pin : "A";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        when : "!TE_B";
        cell_rise ("del_1_2_2") {
          index_1 ( \
            "470, 5756.278" \
          );
          index_2 ( \
            "0.0032537, 0.0106732" \
          );
          values ( \
            "6233.59, 11188.5", \
            "9894.97, 14841.2" \
          );
        }
        rise_transition ("del_1_2_2") {
          index_1 ( \
            "470, 5756.278" \
          );
          index_2 ( \
            "0.0032537, 0.0106732" \
          );
          values ( \
            "5122.58, 11584.6", \
            "5122.62, 11584.5" \
          );
        }
        cell_fall ("del_1_2_2") {
          index_1 ( \
            "470, 5756.278" \
          );
          index_2 ( \
            "0.0032537, 0.0106732" \
          );
          values ( \
            "4539.63, 5309.39", \
            "8176.42, 8947.81" \
          );
        }
        fall_transition ("del_1_2_2") {
          index_1 ( \
            "470, 5756.278" \
          );
          index_2 ( \
            "0.0032537, 0.0106732" \
          );
          values ( \
            "1137.67, 1970.76", \
            "1140.46, 1971.45" \
          );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : "positive_unate";
        timing_type : "three_state_disable";
        cell_rise ("del_1_2_2") {
          index_1 ( \
            "470, 5756.278" \
          );
          index_2 ( \
            "0.0032537, 0.0106732" \
          );
          values ( \
            "3563.95, 3563.95", \
            "6770.79, 6770.79" \
          );
        }
        rise_transition ("del_1_2_2") {
          index_1 ( \
            "470, 5756.278" \
          );
          index_2 ( \
            "0.0032537, 0.0106732" \
          );
          values ( \
            "25186.4, 25186.4", \
            "25188.9, 25188.9" \
          );
        }
        cell_fall ("del_1_2_2") {
          index_1 ( \
            "470, 5756.278" \
          );
          index_2 ( \
            "0.0032537, 0.0106732" \
          );
          values ( \
            "2920.58, 2920.58", \
            "-760.914, -760.914" \
          );
        }
        fall_transition ("del_1_2_2") {
          index_1 ( \
            "470, 5756.278" \
          );
          index_2 ( \
            "0.0032537, 0.0106732" \
          );
          values ( \
            "24421.8, 24421.8", \
            "24838.9, 24838.9" \
          );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : "negative_unate";
        timing_type : "three_state_enable";
        cell_rise ("del_1_2_2") {
          index_1 ( \
            "470, 5756.278" \
          );
          index_2 ( \
            "0.0032537, 0.0106732" \
          );
          values ( \
            "4275.95, 9247.33", \
            "7928.71, 12901.8" \
          );
        }
        rise_transition ("del_1_2_2") {
          index_1 ( \
            "470, 5756.278" \
          );
          index_2 ( \
            "0.0032537, 0.0106732" \
          );
          values ( \
            "5127.78, 11584.6", \
            "5128.48, 11584.6" \
          );
        }
        cell_fall ("del_1_2_2") {
          index_1 ( \
            "470, 5756.278" \
          );
          index_2 ( \
            "0.0032537, 0.0106732" \
          );
          values ( \
            "3664.74, 4478.32", \
            "7292.6, 8107.06" \
          );
        }
        fall_transition ("del_1_2_2") {
          index_1 ( \
            "470, 5756.278" \
          );
          index_2 ( \
            "0.0032537, 0.0106732" \
          );
          values ( \
            "1115.44, 1938.69", \
            "1159.29, 1941.06" \
          );
        }
      }
    }
  }
}
