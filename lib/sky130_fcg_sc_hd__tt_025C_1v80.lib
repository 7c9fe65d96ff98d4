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
  /* sky130_fcg_sc_hd__icgc2_1 at tt_025C_1v80, characterised by scripts/characterize.tcl
     from rc.spice (R+C extraction); ngspice, one session.
     cell_leakage_power is the mean of the leakage_power states. */
  cell ("sky130_fcg_sc_hd__icgc2_1") {
    area : 20.0192;
    clock_gating_integrated_cell : "latch_posedge";
    cell_leakage_power : 0.0104698;
    leakage_power () {
      when : "!CLK&!GATE";
      value : 0.00666699;
    }
    leakage_power () {
      when : "!CLK&GATE";
      value : 0.00860693;
    }
    leakage_power () {
      when : "CLK&!GATE&IQ";
      value : 0.0152602;
    }
    leakage_power () {
      when : "CLK&!GATE&!IQ";
      value : 0.00848945;
    }
    leakage_power () {
      when : "CLK&GATE&IQ";
      value : 0.0152545;
    }
    leakage_power () {
      when : "CLK&GATE&!IQ";
      value : 0.00854066;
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
      capacitance : 0.00312168;
      rise_capacitance : 0.00313222;
      fall_capacitance : 0.00311114;
    }
    pin ("GATE") {
      direction : "input";
      clock_gate_enable_pin : true;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.00176748;
      rise_capacitance : 0.00177831;
      fall_capacitance : 0.00175666;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint ("constraint_template_3x3") {
          index_1 ("0.05, 0.15, 1.5");
          index_2 ("0.05, 0.15, 1.5");
          values ("0.130754, 0.157862, 0.299099", \
                    "0.102282, 0.129584, 0.269646", \
                    "0.132887, 0.15719, 0.278759");
        }
        fall_constraint ("constraint_template_3x3") {
          index_1 ("0.05, 0.15, 1.5");
          index_2 ("0.05, 0.15, 1.5");
          values ("0.177519, 0.213647, 0.568195", \
                    "0.154022, 0.190009, 0.545558", \
                    "0.0662151, 0.103902, 0.468437");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint ("constraint_template_3x3") {
          index_1 ("0.05, 0.15, 1.5");
          index_2 ("0.05, 0.15, 1.5");
          values ("-0.0606773, -0.0878518, -0.212712", \
                    "-0.0453144, -0.0720382, -0.18855", \
                    "-0.0625451, -0.0845504, -0.182398");
        }
        fall_constraint ("constraint_template_3x3") {
          index_1 ("0.05, 0.15, 1.5");
          index_2 ("0.05, 0.15, 1.5");
          values ("-0.153359, -0.189512, -0.550058", \
                    "-0.116838, -0.152836, -0.520637", \
                    "0.000600372, -0.0375383, -0.403588");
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
          values ("0.0993409, 0.117298, 0.177574, 0.382449, 1.02666", \
                    "0.111353, 0.129334, 0.189564, 0.394512, 1.03877", \
                    "0.138419, 0.156326, 0.216356, 0.421367, 1.06591", \
                    "0.197385, 0.216721, 0.278246, 0.484114, 1.12896", \
                    "0.252214, 0.276982, 0.343919, 0.550264, 1.19624");
        }
        rise_transition ("delay_template_5x5") {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ("0.0337452, 0.0522903, 0.127544, 0.41205, 1.32234", \
                    "0.0335943, 0.0524093, 0.127607, 0.41206, 1.32234", \
                    "0.0342603, 0.0528268, 0.127797, 0.412071, 1.32235", \
                    "0.0399129, 0.0577049, 0.130621, 0.413021, 1.32234", \
                    "0.0570088, 0.0733243, 0.138578, 0.414687, 1.32376");
        }
        cell_fall ("delay_template_5x5") {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ("0.10269, 0.113465, 0.143286, 0.226156, 0.467215", \
                    "0.119935, 0.130644, 0.16045, 0.243348, 0.485002", \
                    "0.165524, 0.176127, 0.205868, 0.288876, 0.531601", \
                    "0.298719, 0.311595, 0.344622, 0.430258, 0.674662", \
                    "0.531788, 0.550435, 0.595073, 0.689533, 0.93675");
        }
        fall_transition ("delay_template_5x5") {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ("0.0234727, 0.0307227, 0.0574027, 0.15519, 0.475178", \
                    "0.0235299, 0.0306432, 0.0573652, 0.155164, 0.475148", \
                    "0.023278, 0.0307252, 0.0574379, 0.155145, 0.475111", \
                    "0.0325058, 0.039269, 0.0636173, 0.158172, 0.475622", \
                    "0.0531553, 0.0616766, 0.0851609, 0.169229, 0.480693");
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
  /* sky130_fcg_sc_hd__icglc_1 at tt_025C_1v80, characterised by scripts/characterize.tcl
     from rc.spice (R+C extraction); ngspice, one session.
     cell_leakage_power is the mean of the leakage_power states. */
  cell ("sky130_fcg_sc_hd__icglc_1") {
    area : 20.0192;
    clock_gating_integrated_cell : "latch_posedge";
    cell_leakage_power : 0.00921728;
    leakage_power () {
      when : "!CLK&!GATE";
      value : 0.00393681;
    }
    leakage_power () {
      when : "!CLK&GATE";
      value : 0.00586978;
    }
    leakage_power () {
      when : "CLK&!GATE&IQ";
      value : 0.0152539;
    }
    leakage_power () {
      when : "CLK&!GATE&!IQ";
      value : 0.00746867;
    }
    leakage_power () {
      when : "CLK&GATE&IQ";
      value : 0.0152547;
    }
    leakage_power () {
      when : "CLK&GATE&!IQ";
      value : 0.00751978;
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
      capacitance : 0.00312171;
      rise_capacitance : 0.00313204;
      fall_capacitance : 0.00311138;
    }
    pin ("GATE") {
      direction : "input";
      clock_gate_enable_pin : true;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.00178716;
      rise_capacitance : 0.00179808;
      fall_capacitance : 0.00177624;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint ("constraint_template_3x3") {
          index_1 ("0.05, 0.15, 1.5");
          index_2 ("0.05, 0.15, 1.5");
          values ("0.129436, 0.15645, 0.297062", \
                    "0.100814, 0.128128, 0.267501", \
                    "0.128407, 0.152721, 0.273358");
        }
        fall_constraint ("constraint_template_3x3") {
          index_1 ("0.05, 0.15, 1.5");
          index_2 ("0.05, 0.15, 1.5");
          values ("0.176835, 0.214004, 0.580485", \
                    "0.153339, 0.190207, 0.557689", \
                    "0.0604717, 0.0990398, 0.476209");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint ("constraint_template_3x3") {
          index_1 ("0.05, 0.15, 1.5");
          index_2 ("0.05, 0.15, 1.5");
          values ("-0.0602608, -0.0874353, -0.211215", \
                    "-0.0445262, -0.0715457, -0.186978", \
                    "-0.0600161, -0.0817256, -0.178705");
        }
        fall_constraint ("constraint_template_3x3") {
          index_1 ("0.05, 0.15, 1.5");
          index_2 ("0.05, 0.15, 1.5");
          values ("-0.148938, -0.186131, -0.562248", \
                    "-0.11228, -0.149022, -0.529622", \
                    "0.0132993, -0.0260388, -0.404576");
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
          values ("0.103098, 0.121921, 0.185211, 0.400409, 1.07701", \
                    "0.115127, 0.133982, 0.197229, 0.412494, 1.08913", \
                    "0.14234, 0.161091, 0.224114, 0.439446, 1.11639", \
                    "0.202501, 0.222634, 0.287121, 0.50332, 1.18061", \
                    "0.260525, 0.285863, 0.355342, 0.571961, 1.25056");
        }
        rise_transition ("delay_template_5x5") {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ("0.0348441, 0.05428, 0.132547, 0.427821, 1.37227", \
                    "0.0348414, 0.0543661, 0.132611, 0.427833, 1.37227", \
                    "0.035353, 0.0547533, 0.1328, 0.427847, 1.37227", \
                    "0.0406774, 0.0594285, 0.135525, 0.428762, 1.37227", \
                    "0.0572117, 0.0741122, 0.142801, 0.430396, 1.37371");
        }
        cell_fall ("delay_template_5x5") {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ("0.104697, 0.115553, 0.145494, 0.228546, 0.4689", \
                    "0.121929, 0.132724, 0.162671, 0.245754, 0.486859", \
                    "0.167534, 0.178181, 0.208058, 0.291249, 0.533694", \
                    "0.301745, 0.314614, 0.347725, 0.433509, 0.677953", \
                    "0.536865, 0.555627, 0.600375, 0.695034, 0.94242");
        }
        fall_transition ("delay_template_5x5") {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ("0.0233941, 0.0307201, 0.0575765, 0.155357, 0.475292", \
                    "0.0234397, 0.0308225, 0.0575873, 0.155363, 0.475258", \
                    "0.0234563, 0.0306562, 0.0575901, 0.155343, 0.475225", \
                    "0.0323817, 0.0391951, 0.0636966, 0.158299, 0.475709", \
                    "0.0531664, 0.0616492, 0.0851601, 0.169377, 0.480824");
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
  /* sky130_fcg_sc_hd__icgtg_1 at tt_025C_1v80, characterised by scripts/characterize.tcl
     from rc.spice (R+C extraction); ngspice, one session.
     cell_leakage_power is the mean of the leakage_power states. */
  cell ("sky130_fcg_sc_hd__icgtg_1") {
    area : 16.2656;
    clock_gating_integrated_cell : "latch_posedge";
    cell_leakage_power : 0.00619034;
    leakage_power () {
      when : "!CLK&!GATE";
      value : 0.00245525;
    }
    leakage_power () {
      when : "!CLK&GATE";
      value : 0.00250044;
    }
    leakage_power () {
      when : "CLK&!GATE&!IQ";
      value : 0.00649131;
    }
    leakage_power () {
      when : "CLK&!GATE&IQ";
      value : 0.0096019;
    }
    leakage_power () {
      when : "CLK&GATE&!IQ";
      value : 0.00658061;
    }
    leakage_power () {
      when : "CLK&GATE&IQ";
      value : 0.00951251;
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
      capacitance : 0.00537709;
      rise_capacitance : 0.00538156;
      fall_capacitance : 0.00537262;
    }
    pin ("GATE") {
      direction : "input";
      clock_gate_enable_pin : true;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.00640869;
      rise_capacitance : 0.00642078;
      fall_capacitance : 0.00639661;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint ("constraint_template_3x3") {
          index_1 ("0.05, 0.15, 1.5");
          index_2 ("0.05, 0.15, 1.5");
          values ("0.110422, 0.153054, 0.577329", \
                    "0.140422, 0.182864, 0.55385", \
                    "0.413998, 0.451429, 1.23492");
        }
        fall_constraint ("constraint_template_3x3") {
          index_1 ("0.05, 0.15, 1.5");
          index_2 ("0.05, 0.15, 1.5");
          values ("0.0603355, 0.0998277, 0.477406", \
                    "0.052524, 0.0864162, 0.443331", \
                    "0.140528, 0.185318, 0.514831");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint ("constraint_template_3x3") {
          index_1 ("0.05, 0.15, 1.5");
          index_2 ("0.05, 0.15, 1.5");
          values ("-0.0744026, -0.103901, -0.0543797", \
                    "-0.0941551, -0.114623, -0.0494298", \
                    "-0.263256, -0.290609, -0.276519");
        }
        fall_constraint ("constraint_template_3x3") {
          index_1 ("0.05, 0.15, 1.5");
          index_2 ("0.05, 0.15, 1.5");
          values ("-0.0149797, -0.0298921, 0.130233", \
                    "-0.0177993, -0.0465087, -0.00830021", \
                    "-0.102928, -0.152471, -0.360164");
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
          values ("0.086438, 0.103406, 0.160244, 0.354754, 0.970489", \
                    "0.100418, 0.117304, 0.174046, 0.368877, 0.984705", \
                    "0.133967, 0.150849, 0.207493, 0.402759, 1.01898", \
                    "0.192416, 0.210843, 0.26912, 0.466104, 1.08253", \
                    "0.240193, 0.264636, 0.328448, 0.52461, 1.14278");
        }
        rise_transition ("delay_template_5x5") {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ("0.0318853, 0.0496626, 0.122532, 0.39722, 1.27601", \
                    "0.0319037, 0.0496881, 0.122573, 0.397233, 1.27602", \
                    "0.0332374, 0.050595, 0.122734, 0.39724, 1.27602", \
                    "0.0402913, 0.0563746, 0.12605, 0.398915, 1.27599", \
                    "0.0592101, 0.0742939, 0.134407, 0.400188, 1.2785");
        }
        cell_fall ("delay_template_5x5") {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ("0.0894254, 0.100121, 0.130076, 0.215451, 0.470985", \
                    "0.105724, 0.116314, 0.146248, 0.231669, 0.487716", \
                    "0.150659, 0.161141, 0.191083, 0.276683, 0.53365", \
                    "0.270706, 0.284079, 0.31853, 0.407664, 0.665873", \
                    "0.477863, 0.497044, 0.543918, 0.643355, 0.90383");
        }
        fall_transition ("delay_template_5x5") {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ("0.021453, 0.0291949, 0.0577293, 0.162169, 0.507254", \
                    "0.0214833, 0.0292657, 0.0577566, 0.162152, 0.507244", \
                    "0.0216992, 0.0295066, 0.0578665, 0.162172, 0.507249", \
                    "0.0324921, 0.0400129, 0.065944, 0.166062, 0.507494", \
                    "0.052838, 0.0626361, 0.089178, 0.178677, 0.511768");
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
