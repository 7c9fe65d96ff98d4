/* sky130_fcg_sc_hd__tt_025C_1v80: clock-gate cells characterised from R+C extracted
   layouts with ngspice (scripts/characterize.tcl), assembled by scripts/liberty.tcl.
   Models: sky130 combined library, section tt, 25 C, 1.80 V. */
library ("sky130_fcg_sc_hd__tt_025C_1v80") {
  technology (cmos);
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.8;
  voltage_map (VPWR, 1.8);
  voltage_map (VPB, 1.8);
  voltage_map (VGND, 0);
  voltage_map (VNB, 0);
  operating_conditions ("tt_025C_1v80") {
    process : 1;
    temperature : 25;
    voltage : 1.8;
  }
  default_operating_conditions : "tt_025C_1v80";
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
  /* sky130_fcg_sc_hd__icgtg_1 at tt_025C_1v80, characterised by scripts/characterize.tcl
     from rc.spice (R+C extraction); ngspice, one session.
     cell_leakage_power is the mean of the leakage_power states. */
  cell ("sky130_fcg_sc_hd__icgtg_1") {
    area : 16.2656;
    clock_gating_integrated_cell : "latch_posedge";
    cell_leakage_power : 0.00647703;
    leakage_power () {
      when : "!CLK&!GATE";
      value : 0.0028747;
    }
    leakage_power () {
      when : "!CLK&GATE";
      value : 0.00293267;
    }
    leakage_power () {
      when : "CLK&!GATE&!IQ";
      value : 0.00691016;
    }
    leakage_power () {
      when : "CLK&!GATE&IQ";
      value : 0.0096205;
    }
    leakage_power () {
      when : "CLK&GATE&!IQ";
      value : 0.00699945;
    }
    leakage_power () {
      when : "CLK&GATE&IQ";
      value : 0.00952472;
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
      capacitance : 0.00701583;
      rise_capacitance : 0.00701417;
      fall_capacitance : 0.0070175;
    }
    pin ("GATE") {
      direction : "input";
      clock_gate_enable_pin : true;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.00847683;
      rise_capacitance : 0.00848633;
      fall_capacitance : 0.00846733;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint ("constraint_template_3x3") {
          index_1 ("0.05, 0.15, 1.5");
          index_2 ("0.05, 0.15, 1.5");
          values ("0.143097, 0.181366, 0.688263", \
                    "0.170624, 0.210236, 0.677185", \
                    "0.487854, 0.521088, 1.31064");
        }
        fall_constraint ("constraint_template_3x3") {
          index_1 ("0.05, 0.15, 1.5");
          index_2 ("0.05, 0.15, 1.5");
          values ("0.0752869, 0.11322, 0.530487", \
                    "0.0638733, 0.0971069, 0.492218", \
                    "0.128662, 0.174316, 0.538879");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint ("constraint_template_3x3") {
          index_1 ("0.05, 0.15, 1.5");
          index_2 ("0.05, 0.15, 1.5");
          values ("-0.0959167, -0.128815, -0.121429", \
                    "-0.120422, -0.149292, -0.108002", \
                    "-0.296661, -0.315796, -0.316803");
        }
        fall_constraint ("constraint_template_3x3") {
          index_1 ("0.05, 0.15, 1.5");
          index_2 ("0.05, 0.15, 1.5");
          values ("-0.015686, -0.0344849, 0.178345", \
                    "-0.0153503, -0.0465698, 0.0158691", \
                    "-0.0808105, -0.131836, -0.367157");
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
          values ("0.097669, 0.114482, 0.170856, 0.362735, 0.969769", \
                    "0.111549, 0.128328, 0.184668, 0.376784, 0.983882", \
                    "0.146308, 0.162991, 0.219209, 0.411653, 1.01907", \
                    "0.212385, 0.230769, 0.288885, 0.482901, 1.0905", \
                    "0.272291, 0.296611, 0.361269, 0.555208, 1.1644");
        }
        rise_transition ("delay_template_5x5") {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ("0.035551, 0.0533279, 0.12474, 0.396291, 1.26743", \
                    "0.0356384, 0.0533436, 0.124781, 0.396306, 1.26743", \
                    "0.0364521, 0.0537491, 0.124933, 0.396313, 1.26743", \
                    "0.044232, 0.0601487, 0.128561, 0.397824, 1.26741", \
                    "0.0640288, 0.079345, 0.138642, 0.399496, 1.26973");
        }
        cell_fall ("delay_template_5x5") {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ("0.101607, 0.112669, 0.143961, 0.230917, 0.486844", \
                    "0.117985, 0.129011, 0.160294, 0.247292, 0.503708", \
                    "0.16286, 0.173742, 0.205005, 0.292146, 0.549439", \
                    "0.290452, 0.303954, 0.339562, 0.430307, 0.688719", \
                    "0.51138, 0.530694, 0.579265, 0.682174, 0.943927");
        }
        fall_transition ("delay_template_5x5") {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ("0.0245776, 0.032433, 0.0611694, 0.164633, 0.508431", \
                    "0.0243956, 0.0324264, 0.0611792, 0.164626, 0.508429", \
                    "0.0246694, 0.0326275, 0.061286, 0.164635, 0.508421", \
                    "0.0347265, 0.0425856, 0.0691508, 0.168286, 0.508634", \
                    "0.0559447, 0.0660553, 0.0937184, 0.183155, 0.513394");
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
