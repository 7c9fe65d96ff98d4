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
  /* sky130_fcg_sc_hd__icgtg_1 at ss_100C_1v60, characterised by scripts/characterize.tcl
     from rc.spice (R+C extraction); ngspice, one session.
     cell_leakage_power is the mean of the leakage_power states. */
  cell ("sky130_fcg_sc_hd__icgtg_1") {
    area : 16.2656;
    clock_gating_integrated_cell : "latch_posedge";
    cell_leakage_power : 0.017936;
    leakage_power () {
      when : "!CLK&!GATE";
      value : 0.0150536;
    }
    leakage_power () {
      when : "!CLK&GATE";
      value : 0.0152419;
    }
    leakage_power () {
      when : "CLK&!GATE&!IQ";
      value : 0.0172042;
    }
    leakage_power () {
      when : "CLK&!GATE&IQ";
      value : 0.0216317;
    }
    leakage_power () {
      when : "CLK&GATE&!IQ";
      value : 0.0177823;
    }
    leakage_power () {
      when : "CLK&GATE&IQ";
      value : 0.0207021;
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
      capacitance : 0.00688469;
      rise_capacitance : 0.00688413;
      fall_capacitance : 0.00688525;
    }
    pin ("GATE") {
      direction : "input";
      clock_gate_enable_pin : true;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.00839487;
      rise_capacitance : 0.00840288;
      fall_capacitance : 0.00838687;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint ("constraint_template_3x3") {
          index_1 ("0.05, 0.15, 1.5");
          index_2 ("0.05, 0.15, 1.5");
          values ("0.358612, 0.38916, 1.10217", \
                    "0.371033, 0.401917, 1.12198", \
                    "0.934326, 0.959839, 1.70172");
        }
        fall_constraint ("constraint_template_3x3") {
          index_1 ("0.05, 0.15, 1.5");
          index_2 ("0.05, 0.15, 1.5");
          values ("0.144775, 0.18573, 0.790649", \
                    "0.112885, 0.151489, 0.744324", \
                    "0.0907288, 0.140747, 0.715118");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint ("constraint_template_3x3") {
          index_1 ("0.05, 0.15, 1.5");
          index_2 ("0.05, 0.15, 1.5");
          values ("-0.250671, -0.280884, -0.902252", \
                    "-0.278534, -0.309082, -0.923737", \
                    "-0.766296, -0.786438, -1.50482");
        }
        fall_constraint ("constraint_template_3x3") {
          index_1 ("0.05, 0.15, 1.5");
          index_2 ("0.05, 0.15, 1.5");
          values ("-0.0207214, -0.0522766, 0.261261", \
                    "-0.0103149, -0.0489197, 0.098114", \
                    "0.0165405, -0.0405273, -0.486664");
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
          values ("0.164007, 0.188141, 0.266662, 0.526656, 1.34558", \
                    "0.179629, 0.20375, 0.282302, 0.542504, 1.36146", \
                    "0.220105, 0.244092, 0.322349, 0.582805, 1.40203", \
                    "0.343417, 0.368654, 0.448869, 0.70981, 1.52958", \
                    "0.539558, 0.570686, 0.65741, 0.921324, 1.74306");
        }
        rise_transition ("delay_template_5x5") {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ("0.05329, 0.0768258, 0.170335, 0.527917, 1.68137", \
                    "0.0534089, 0.0768352, 0.170383, 0.527927, 1.68138", \
                    "0.0533143, 0.076919, 0.170472, 0.527954, 1.68138", \
                    "0.0592536, 0.0820064, 0.173443, 0.528166, 1.68139", \
                    "0.0819286, 0.101857, 0.184685, 0.533177, 1.68319");
        }
        cell_fall ("delay_template_5x5") {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ("0.151899, 0.167621, 0.212652, 0.339645, 0.700434", \
                    "0.169762, 0.185468, 0.230552, 0.357585, 0.721807", \
                    "0.216379, 0.231971, 0.276989, 0.404158, 0.774578", \
                    "0.374721, 0.391638, 0.438854, 0.567145, 0.945915", \
                    "0.669123, 0.693319, 0.754264, 0.895005, 1.27936");
        }
        fall_transition ("delay_template_5x5") {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ("0.0355817, 0.0471566, 0.0895077, 0.243114, 0.753482", \
                    "0.0356009, 0.0472016, 0.0895043, 0.243121, 0.753457", \
                    "0.0355113, 0.0472985, 0.0895189, 0.243137, 0.753429", \
                    "0.0419072, 0.0529739, 0.0932062, 0.243888, 0.753414", \
                    "0.0681879, 0.0803459, 0.118479, 0.258479, 0.757233");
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
