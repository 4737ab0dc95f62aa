library ("sky130_fd_sc_hd__yovmin__dfrtp_1__tt_025C_0v45") {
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
  lu_table_template ("constraint_1_0_1") {
    variable_1 : "related_pin_transition";
    index_1 ( \
      "1" \
    );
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
  lu_table_template ("vio_1_1_1") {
    variable_1 : "related_pin_transition";
    variable_2 : "constrained_pin_transition";
    index_1 ( \
      "1" \
    );
    index_2 ( \
      "1" \
    );
  }
  cell ("sky130_fd_sc_hd__dfrtp_1") {
    area : 25.024;
    cell_leakage_power : 0.002724458;
    leakage_power () {
      value : 0.002619733;
      when : "!RESET_B&!CLK&!D&!Q";
    }
    leakage_power () {
      value : 0.002628149;
      when : "!RESET_B&!CLK&D&!Q";
    }
    leakage_power () {
      value : 0.002655405;
      when : "!RESET_B&CLK&!D&!Q";
    }
    leakage_power () {
      value : 0.002657313;
      when : "!RESET_B&CLK&D&!Q";
    }
    leakage_power () {
      value : 0.002619761;
      when : "RESET_B&!CLK&!D&!Q";
    }
    leakage_power () {
      value : 0.002871702;
      when : "RESET_B&!CLK&!D&Q";
    }
    leakage_power () {
      value : 0.002627955;
      when : "RESET_B&!CLK&D&!Q";
    }
    leakage_power () {
      value : 0.002872508;
      when : "RESET_B&!CLK&D&Q";
    }
    leakage_power () {
      value : 0.002655414;
      when : "RESET_B&CLK&!D&!Q";
    }
    leakage_power () {
      value : 0.002916959;
      when : "RESET_B&CLK&!D&Q";
    }
    leakage_power () {
      value : 0.002657326;
      when : "RESET_B&CLK&D&!Q";
    }
    leakage_power () {
      value : 0.002911275;
      when : "RESET_B&CLK&D&Q";
    }
    ff ("IQ", "IQ_N") {
      clear : "!RESET_B";
      clocked_on : "CLK";
      next_state : "D";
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
    pin ("CLK") {
      capacitance : 0.00148764;
      rise_capacitance : 0.001478698;
      fall_capacitance : 0.001496582;
      clock : "true";
      direction : "input";
      max_transition : 5756.278;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      timing () {
        related_pin : "CLK";
        timing_type : "min_pulse_width";
        rise_constraint ("constraint_1_0_1") {
          index_1 ( \
            "470" \
          );
          values ( \
            "10271" \
          );
        }
        fall_constraint ("constraint_1_0_1") {
          index_1 ( \
            "470" \
          );
          values ( \
            "8218.54" \
          );
        }
      }
    }
    pin ("D") {
      capacitance : 0.001914439;
      rise_capacitance : 0.001905689;
      fall_capacitance : 0.001923189;
      clock : "false";
      direction : "input";
      max_transition : 470.0;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      timing () {
        related_pin : "CLK";
        timing_type : "hold_rising";
        rise_constraint ("vio_1_1_1") {
          index_1 ( \
            "470" \
          );
          index_2 ( \
            "470" \
          );
          values ( \
            "-1125.8" \
          );
        }
        fall_constraint ("vio_1_1_1") {
          index_1 ( \
            "470" \
          );
          index_2 ( \
            "470" \
          );
          values ( \
            "-310.565" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : "setup_rising";
        rise_constraint ("vio_1_1_1") {
          index_1 ( \
            "470" \
          );
          index_2 ( \
            "470" \
          );
          values ( \
            "4309.1" \
          );
        }
        fall_constraint ("vio_1_1_1") {
          index_1 ( \
            "470" \
          );
          index_2 ( \
            "470" \
          );
          values ( \
            "7841.78" \
          );
        }
      }
    }
    pin ("Q") {
      direction : "output";
      max_capacitance : 0.00935082;
      function : "IQ";
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      timing () {
        related_pin : "CLK";
        timing_sense : "non_unate";
        timing_type : "rising_edge";
        cell_rise ("del_1_2_2") {
          index_1 ( \
            "470, 5756.278" \
          );
          index_2 ( \
            "0.0005, 0.00935082" \
          );
          values ( \
            "15870.2, 20735.7", \
            "19632.9, 24498.5" \
          );
        }
        rise_transition ("del_1_2_2") {
          index_1 ( \
            "470, 5756.278" \
          );
          index_2 ( \
            "0.0005, 0.00935082" \
          );
          values ( \
            "1951.61, 8941.69", \
            "1951.56, 8941.72" \
          );
        }
        cell_fall ("del_1_2_2") {
          index_1 ( \
            "470, 5756.278" \
          );
          index_2 ( \
            "0.0005, 0.00935082" \
          );
          values ( \
            "13381.1, 14573.7", \
            "17093, 18285.7" \
          );
        }
        fall_transition ("del_1_2_2") {
          index_1 ( \
            "470, 5756.278" \
          );
          index_2 ( \
            "0.0005, 0.00935082" \
          );
          values ( \
            "1094.41, 1762.22", \
            "1094.75, 1761.69" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : "positive_unate";
        timing_type : "clear";
        cell_fall ("del_1_2_2") {
          index_1 ( \
            "470, 5756.278" \
          );
          index_2 ( \
            "0.0005, 0.00935082" \
          );
          values ( \
            "6351.19, 7596.36", \
            "9970.45, 11217.9" \
          );
        }
        fall_transition ("del_1_2_2") {
          index_1 ( \
            "470, 5756.278" \
          );
          index_2 ( \
            "0.0005, 0.00935082" \
          );
          values ( \
            "1118.78, 1871.8", \
            "1121.48, 1873.44" \
          );
        }
      }
    }
    pin ("RESET_B") {
      capacitance : 0.003551189;
      rise_capacitance : 0.003493244;
      fall_capacitance : 0.003609133;
      clock : "false";
      direction : "input";
      max_transition : 5756.278;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      timing () {
        related_pin : "CLK";
        timing_type : "recovery_rising";
        rise_constraint ("vio_1_1_1") {
          index_1 ( \
            "470" \
          );
          index_2 ( \
            "470" \
          );
          values ( \
            "-3493.86" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : "removal_rising";
        rise_constraint ("vio_1_1_1") {
          index_1 ( \
            "470" \
          );
          index_2 ( \
            "470" \
          );
          values ( \
            "9200.5" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : "min_pulse_width";
        fall_constraint ("constraint_1_0_1") {
          index_1 ( \
            "470" \
          );
          values ( \
            "6785.72" \
          );
        }
      }
    }
  }
}
