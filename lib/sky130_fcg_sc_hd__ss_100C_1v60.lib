/* sky130_fcg_sc_hd__ss_100C_1v60: clock-gate cells characterised from R+C extracted
   layouts with ngspice (scripts/characterize.tcl), assembled by scripts/liberty.tcl.
   Models: sky130 combined library, section ss, 100 C, 1.60 V. */
library ("sky130_fcg_sc_hd__ss_100C_1v60") {
  technology (cmos);
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : 100;
  nom_voltage : 1.6;
  voltage_map (VPWR, 1.6);
  voltage_map (VPB, 1.6);
  voltage_map (VGND, 0);
  voltage_map (VNB, 0);
  operating_conditions ("ss_100C_1v60") {
    process : 1;
    temperature : 100;
    voltage : 1.6;
  }
  default_operating_conditions : "ss_100C_1v60";
  /* cell_leakage_power is the mean of the leakage_power states. */
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  default_max_transition : 1.5;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  default_inout_pin_cap : 0;
  default_fanout_load : 1;
  default_cell_leakage_power : 0;
  default_leakage_power_density : 0;
  lu_table_template ("delay_template_5x5") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
    index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
  }
  lu_table_template ("constraint_template_3x3") {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.05, 0.15, 1.5");
    index_2 ("0.05, 0.15, 1.5");
  }
  /* sky130_fcg_sc_hd__icgc2_1 at ss_100C_1v60, characterised by scripts/characterize.tcl
     from rc.spice (R+C extraction); ngspice, one session.
     cell_leakage_power is the mean of the leakage_power states. */
  cell ("sky130_fcg_sc_hd__icgc2_1") {
    area : 20.0192;
    clock_gating_integrated_cell : "latch_posedge";
    cell_leakage_power : 0.020465;
    leakage_power () {
      when : "!CLK&!GATE";
      value : 0.0198446;
    }
    leakage_power () {
      when : "!CLK&GATE";
      value : 0.0212907;
    }
    leakage_power () {
      when : "CLK&!GATE&IQ";
      value : 0.0223318;
    }
    leakage_power () {
      when : "CLK&!GATE&!IQ";
      value : 0.0184895;
    }
    leakage_power () {
      when : "CLK&GATE&IQ";
      value : 0.0223296;
    }
    leakage_power () {
      when : "CLK&GATE&!IQ";
      value : 0.0185037;
    }
    pg_pin ("VGND") {
      voltage_name : "VGND";
      pg_type : "primary_ground";
      related_bias_pin : "VNB";
    }
    pg_pin ("VNB") {
      voltage_name : "VNB";
      pg_type : "pwell";
      physical_connection : "device_layer";
    }
    pg_pin ("VPB") {
      voltage_name : "VPB";
      pg_type : "nwell";
      physical_connection : "device_layer";
    }
    pg_pin ("VPWR") {
      voltage_name : "VPWR";
      pg_type : "primary_power";
      related_bias_pin : "VPB";
    }
    pin ("CLK") {
      direction : "input";
      clock : true;
      clock_gate_clock_pin : true;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.00303306;
      rise_capacitance : 0.0030427;
      fall_capacitance : 0.00302342;
    }
    pin ("GATE") {
      direction : "input";
      clock_gate_enable_pin : true;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.00172127;
      rise_capacitance : 0.00173191;
      fall_capacitance : 0.00171064;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint ("constraint_template_3x3") {
          index_1 ("0.05, 0.15, 1.5");
          index_2 ("0.05, 0.15, 1.5");
          values ("0.218628, 0.254211, 0.580841", \
                    "0.178009, 0.213593, 0.540894", \
                    "0.0309753, 0.0655518, 0.366669");
        }
        fall_constraint ("constraint_template_3x3") {
          index_1 ("0.05, 0.15, 1.5");
          index_2 ("0.05, 0.15, 1.5");
          values ("0.287109, 0.328735, 0.750366", \
                    "0.250183, 0.292145, 0.713776", \
                    "-0.0170288, 0.0262756, 0.45462");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint ("constraint_template_3x3") {
          index_1 ("0.05, 0.15, 1.5");
          index_2 ("0.05, 0.15, 1.5");
          values ("-0.110016, -0.145264, -0.45578", \
                    "-0.0808105, -0.117737, -0.421875", \
                    "0.0252686, -0.00830078, -0.288605");
        }
        fall_constraint ("constraint_template_3x3") {
          index_1 ("0.05, 0.15, 1.5");
          index_2 ("0.05, 0.15, 1.5");
          values ("-0.25, -0.291626, -0.716949", \
                    "-0.205017, -0.246643, -0.675995", \
                    "0.0977783, 0.0538025, -0.375549");
        }
      }
    }
    pin ("GCLK") {
      direction : "output";
      clock_gate_out_pin : true;
      state_function : "CLK & IQ";
      power_down_function : "(!VPWR + VGND)";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_capacitance : 0.1;
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("delay_template_5x5") {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ("0.163423, 0.18898, 0.273267, 0.557278, 1.4499", \
                    "0.179534, 0.205106, 0.2894, 0.573536, 1.46616", \
                    "0.214467, 0.240069, 0.324169, 0.60829, 1.50111", \
                    "0.323021, 0.349755, 0.435264, 0.719477, 1.61276", \
                    "0.513269, 0.54486, 0.635932, 0.922368, 1.81671");
        }
        rise_transition ("delay_template_5x5") {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ("0.0507627, 0.0758997, 0.177211, 0.563388, 1.80234", \
                    "0.0507998, 0.0759031, 0.177263, 0.563399, 1.80234", \
                    "0.050874, 0.0761324, 0.177391, 0.563406, 1.80234", \
                    "0.0551478, 0.0801297, 0.179665, 0.563526, 1.80234", \
                    "0.0722904, 0.0952642, 0.188553, 0.566875, 1.80323");
        }
        cell_fall ("delay_template_5x5") {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ("0.15234, 0.167531, 0.21052, 0.332626, 0.669875", \
                    "0.17065, 0.185818, 0.228836, 0.350976, 0.69264", \
                    "0.218219, 0.233269, 0.2762, 0.398432, 0.748381", \
                    "0.380132, 0.396093, 0.440446, 0.563423, 0.925022", \
                    "0.687224, 0.70965, 0.765188, 0.896793, 1.2651");
        }
        fall_transition ("delay_template_5x5") {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ("0.0331992, 0.0441244, 0.0843995, 0.232341, 0.716299", \
                    "0.0332072, 0.0441423, 0.0844051, 0.232332, 0.716196", \
                    "0.0331785, 0.0441837, 0.0844275, 0.23232, 0.716028", \
                    "0.0379185, 0.0482458, 0.0869078, 0.232869, 0.715956", \
                    "0.0613727, 0.0721846, 0.107516, 0.243415, 0.720665");
        }
      }
    }
    pin ("IQ") {
      direction : internal;
      internal_node : "IQ";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    statetable ("CLK GATE", "IQ") {
      table : "L L : - : L, L H : - : H, H - : - : N";
    }
  }
  /* sky130_fcg_sc_hd__icgtg_1 at ss_100C_1v60, characterised by scripts/characterize.tcl
     from rc.spice (R+C extraction); ngspice, one session.
     cell_leakage_power is the mean of the leakage_power states. */
  cell ("sky130_fcg_sc_hd__icgtg_1") {
    area : 16.2656;
    clock_gating_integrated_cell : "latch_posedge";
    cell_leakage_power : 0.0177542;
    leakage_power () {
      when : "!CLK&!GATE";
      value : 0.0147804;
    }
    leakage_power () {
      when : "!CLK&GATE";
      value : 0.01498;
    }
    leakage_power () {
      when : "CLK&!GATE&!IQ";
      value : 0.0169373;
    }
    leakage_power () {
      when : "CLK&!GATE&IQ";
      value : 0.0216208;
    }
    leakage_power () {
      when : "CLK&GATE&!IQ";
      value : 0.0175153;
    }
    leakage_power () {
      when : "CLK&GATE&IQ";
      value : 0.0206912;
    }
    pg_pin ("VGND") {
      voltage_name : "VGND";
      pg_type : "primary_ground";
      related_bias_pin : "VNB";
    }
    pg_pin ("VNB") {
      voltage_name : "VNB";
      pg_type : "pwell";
      physical_connection : "device_layer";
    }
    pg_pin ("VPB") {
      voltage_name : "VPB";
      pg_type : "nwell";
      physical_connection : "device_layer";
    }
    pg_pin ("VPWR") {
      voltage_name : "VPWR";
      pg_type : "primary_power";
      related_bias_pin : "VPB";
    }
    pin ("CLK") {
      direction : "input";
      clock : true;
      clock_gate_clock_pin : true;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.00525383;
      rise_capacitance : 0.00525328;
      fall_capacitance : 0.00525437;
    }
    pin ("GATE") {
      direction : "input";
      clock_gate_enable_pin : true;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.00633897;
      rise_capacitance : 0.00634731;
      fall_capacitance : 0.00633063;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint ("constraint_template_3x3") {
          index_1 ("0.05, 0.15, 1.5");
          index_2 ("0.05, 0.15, 1.5");
          values ("0.264618, 0.303223, 0.98938", \
                    "0.28476, 0.3237, 1.01053", \
                    "0.812469, 0.84671, 1.6131");
        }
        fall_constraint ("constraint_template_3x3") {
          index_1 ("0.05, 0.15, 1.5");
          index_2 ("0.05, 0.15, 1.5");
          values ("0.113892, 0.15686, 0.731232", \
                    "0.089386, 0.127319, 0.688599", \
                    "0.0977783, 0.146454, 0.688934");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint ("constraint_template_3x3") {
          index_1 ("0.05, 0.15, 1.5");
          index_2 ("0.05, 0.15, 1.5");
          values ("-0.185211, -0.22348, -0.796173", \
                    "-0.218781, -0.257721, -0.818329", \
                    "-0.657532, -0.687073, -1.40411");
        }
        fall_constraint ("constraint_template_3x3") {
          index_1 ("0.05, 0.15, 1.5");
          index_2 ("0.05, 0.15, 1.5");
          values ("-0.0180359, -0.0465698, 0.209564", \
                    "-0.0116577, -0.0489197, 0.0276184", \
                    "-0.0106506, -0.0667114, -0.486328");
        }
      }
    }
    pin ("GCLK") {
      direction : "output";
      clock_gate_out_pin : true;
      state_function : "CLK & IQ";
      power_down_function : "(!VPWR + VGND)";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_capacitance : 0.1;
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("delay_template_5x5") {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ("0.14479, 0.169217, 0.249094, 0.517024, 1.36275", \
                    "0.160431, 0.184837, 0.264725, 0.532924, 1.37868", \
                    "0.201236, 0.225412, 0.304939, 0.573541, 1.41966", \
                    "0.317268, 0.342863, 0.424625, 0.693899, 1.54062", \
                    "0.495728, 0.527219, 0.614225, 0.885656, 1.73453");
        }
        rise_transition ("delay_template_5x5") {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ("0.0481098, 0.0722676, 0.169273, 0.537989, 1.72198", \
                    "0.0481935, 0.0723354, 0.16932, 0.538004, 1.72199", \
                    "0.0482108, 0.0724432, 0.169416, 0.53804, 1.722", \
                    "0.0545444, 0.0778746, 0.172838, 0.538243, 1.72199", \
                    "0.0766241, 0.096537, 0.182143, 0.543031, 1.72397");
        }
        cell_fall ("delay_template_5x5") {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ("0.133595, 0.14879, 0.191974, 0.316932, 0.675132", \
                    "0.151172, 0.166319, 0.20955, 0.334555, 0.696512", \
                    "0.197849, 0.212827, 0.255997, 0.381173, 0.749944", \
                    "0.350314, 0.367014, 0.413079, 0.539872, 0.91793", \
                    "0.624659, 0.648771, 0.707933, 0.845445, 1.22898");
        }
        fall_transition ("delay_template_5x5") {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ("0.031188, 0.0425572, 0.0846938, 0.239872, 0.75177", \
                    "0.0311916, 0.0425905, 0.0847371, 0.239861, 0.751759", \
                    "0.0310949, 0.0427081, 0.0848352, 0.239883, 0.751741", \
                    "0.0387867, 0.0495177, 0.0897076, 0.240953, 0.751731", \
                    "0.0644832, 0.0763221, 0.113388, 0.25413, 0.755718");
        }
      }
    }
    pin ("IQ") {
      direction : internal;
      internal_node : "IQ";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    statetable ("CLK GATE", "IQ") {
      table : "L L : - : L, L H : - : H, H - : - : N";
    }
  }
}
