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
    cell_leakage_power : 0.020424;
    leakage_power () {
      when : "!CLK&!GATE";
      value : 0.0197633;
    }
    leakage_power () {
      when : "!CLK&GATE";
      value : 0.0212378;
    }
    leakage_power () {
      when : "CLK&!GATE&IQ";
      value : 0.0223318;
    }
    leakage_power () {
      when : "CLK&!GATE&!IQ";
      value : 0.0184378;
    }
    leakage_power () {
      when : "CLK&GATE&IQ";
      value : 0.0223268;
    }
    leakage_power () {
      when : "CLK&GATE&!IQ";
      value : 0.0184464;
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
      capacitance : 0.00303022;
      rise_capacitance : 0.0030427;
      fall_capacitance : 0.00301774;
    }
    pin ("GATE") {
      direction : "input";
      clock_gate_enable_pin : true;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.00171923;
      rise_capacitance : 0.00173191;
      fall_capacitance : 0.00170655;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint ("constraint_template_3x3") {
          index_1 ("0.05, 0.15, 1.5");
          index_2 ("0.05, 0.15, 1.5");
          values ("0.218954, 0.254563, 0.581032", \
                    "0.178215, 0.213641, 0.541111", \
                    "0.0309619, 0.0655536, 0.366597");
        }
        fall_constraint ("constraint_template_3x3") {
          index_1 ("0.05, 0.15, 1.5");
          index_2 ("0.05, 0.15, 1.5");
          values ("0.287203, 0.328696, 0.75008", \
                    "0.250402, 0.29205, 0.713885", \
                    "-0.0170124, 0.0263361, 0.454615");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint ("constraint_template_3x3") {
          index_1 ("0.05, 0.15, 1.5");
          index_2 ("0.05, 0.15, 1.5");
          values ("-0.109924, -0.145603, -0.455968", \
                    "-0.0810545, -0.117734, -0.422098", \
                    "0.0252127, -0.00845098, -0.28898");
        }
        fall_constraint ("constraint_template_3x3") {
          index_1 ("0.05, 0.15, 1.5");
          index_2 ("0.05, 0.15, 1.5");
          values ("-0.249678, -0.291524, -0.716876", \
                    "-0.2049, -0.24659, -0.675906", \
                    "0.0982307, 0.0539447, -0.375133");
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
          values ("0.163659, 0.189307, 0.273958, 0.559338, 1.45633", \
                    "0.179772, 0.205435, 0.290094, 0.575599, 1.47259", \
                    "0.214699, 0.240393, 0.324855, 0.610346, 1.50753", \
                    "0.323251, 0.350074, 0.435937, 0.721512, 1.61916", \
                    "0.513539, 0.545215, 0.636614, 0.924394, 1.8231");
        }
        rise_transition ("delay_template_5x5") {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ("0.0509408, 0.0762087, 0.178065, 0.566198, 1.81137", \
                    "0.0510142, 0.0762424, 0.178096, 0.566204, 1.81137", \
                    "0.051061, 0.0764478, 0.178218, 0.566217, 1.81137", \
                    "0.055349, 0.0804752, 0.180477, 0.566333, 1.81137", \
                    "0.0724976, 0.0955774, 0.189348, 0.569678, 1.81225");
        }
        cell_fall ("delay_template_5x5") {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ("0.152381, 0.167572, 0.210557, 0.332655, 0.696736", \
                    "0.17069, 0.185858, 0.228873, 0.351007, 0.7151", \
                    "0.218257, 0.233307, 0.276237, 0.398465, 0.762653", \
                    "0.380173, 0.396134, 0.440487, 0.563462, 0.924928", \
                    "0.687288, 0.709715, 0.765255, 0.89686, 1.26516");
        }
        fall_transition ("delay_template_5x5") {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ("0.0331941, 0.0441198, 0.0844007, 0.232344, 0.715772", \
                    "0.0332023, 0.0441378, 0.0844062, 0.232335, 0.715761", \
                    "0.0331771, 0.044182, 0.0844295, 0.232323, 0.715758", \
                    "0.0379138, 0.0482402, 0.086905, 0.23287, 0.715958", \
                    "0.0613769, 0.072182, 0.107512, 0.243416, 0.720664");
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
  /* sky130_fcg_sc_hd__icglc_1 at ss_100C_1v60, characterised by scripts/characterize.tcl
     from rc.spice (R+C extraction); ngspice, one session.
     cell_leakage_power is the mean of the leakage_power states. */
  cell ("sky130_fcg_sc_hd__icglc_1") {
    area : 20.0192;
    clock_gating_integrated_cell : "latch_posedge";
    cell_leakage_power : 0.0200698;
    leakage_power () {
      when : "!CLK&!GATE";
      value : 0.0189879;
    }
    leakage_power () {
      when : "!CLK&GATE";
      value : 0.020359;
    }
    leakage_power () {
      when : "CLK&!GATE&IQ";
      value : 0.0223347;
    }
    leakage_power () {
      when : "CLK&!GATE&!IQ";
      value : 0.0181991;
    }
    leakage_power () {
      when : "CLK&GATE&IQ";
      value : 0.0223305;
    }
    leakage_power () {
      when : "CLK&GATE&!IQ";
      value : 0.0182076;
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
      capacitance : 0.00303035;
      rise_capacitance : 0.00304272;
      fall_capacitance : 0.00301798;
    }
    pin ("GATE") {
      direction : "input";
      clock_gate_enable_pin : true;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.00173859;
      rise_capacitance : 0.00175126;
      fall_capacitance : 0.00172592;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint ("constraint_template_3x3") {
          index_1 ("0.05, 0.15, 1.5");
          index_2 ("0.05, 0.15, 1.5");
          values ("0.216324, 0.251945, 0.578292", \
                    "0.175638, 0.211093, 0.538441", \
                    "0.0267681, 0.0613887, 0.36207");
        }
        fall_constraint ("constraint_template_3x3") {
          index_1 ("0.05, 0.15, 1.5");
          index_2 ("0.05, 0.15, 1.5");
          values ("0.287367, 0.330063, 0.762478", \
                    "0.250959, 0.293355, 0.72622", \
                    "-0.0193527, 0.0247434, 0.464511");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint ("constraint_template_3x3") {
          index_1 ("0.05, 0.15, 1.5");
          index_2 ("0.05, 0.15, 1.5");
          values ("-0.109685, -0.145153, -0.455243", \
                    "-0.0804229, -0.117248, -0.421208", \
                    "0.0277802, -0.00566564, -0.2861");
        }
        fall_constraint ("constraint_template_3x3") {
          index_1 ("0.05, 0.15, 1.5");
          index_2 ("0.05, 0.15, 1.5");
          values ("-0.242865, -0.285131, -0.725143", \
                    "-0.197304, -0.23987, -0.683184", \
                    "0.112149, 0.0669866, -0.373887");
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
          values ("0.16851, 0.195596, 0.285596, 0.590356, 1.54892", \
                    "0.184639, 0.21174, 0.30175, 0.606631, 1.5652", \
                    "0.219593, 0.246711, 0.336519, 0.64138, 1.60015", \
                    "0.328755, 0.356939, 0.448006, 0.752857, 1.71212", \
                    "0.521163, 0.554126, 0.650509, 0.95735, 1.91754");
        }
        rise_transition ("delay_template_5x5") {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ("0.0541298, 0.0812024, 0.19028, 0.605921, 1.93856", \
                    "0.0542036, 0.0812026, 0.190331, 0.605918, 1.93856", \
                    "0.0541452, 0.0814038, 0.190466, 0.605935, 1.93856", \
                    "0.0586657, 0.0853793, 0.192606, 0.606029, 1.93856", \
                    "0.0760204, 0.100595, 0.20138, 0.609366, 1.93933");
        }
        cell_fall ("delay_template_5x5") {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ("0.155257, 0.17054, 0.213672, 0.335942, 0.699995", \
                    "0.17358, 0.188844, 0.232012, 0.354321, 0.718404", \
                    "0.221118, 0.236267, 0.279373, 0.401782, 0.765991", \
                    "0.383598, 0.399603, 0.444055, 0.567198, 0.931858", \
                    "0.693512, 0.715999, 0.771637, 0.903457, 1.27183");
        }
        fall_transition ("delay_template_5x5") {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ("0.0331232, 0.0441848, 0.0845633, 0.232545, 0.715876", \
                    "0.0331294, 0.0441978, 0.0845681, 0.232536, 0.715864", \
                    "0.0331363, 0.0441374, 0.0845794, 0.232541, 0.715867", \
                    "0.0376401, 0.0482198, 0.0869514, 0.233041, 0.715999", \
                    "0.0611836, 0.0719217, 0.107451, 0.243547, 0.720721");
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
    cell_leakage_power : 0.0177363;
    leakage_power () {
      when : "!CLK&!GATE";
      value : 0.0147494;
    }
    leakage_power () {
      when : "!CLK&GATE";
      value : 0.0149547;
    }
    leakage_power () {
      when : "CLK&!GATE&!IQ";
      value : 0.0169119;
    }
    leakage_power () {
      when : "CLK&!GATE&IQ";
      value : 0.0216208;
    }
    leakage_power () {
      when : "CLK&GATE&!IQ";
      value : 0.01749;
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
      capacitance : 0.00524648;
      rise_capacitance : 0.00525328;
      fall_capacitance : 0.00523969;
    }
    pin ("GATE") {
      direction : "input";
      clock_gate_enable_pin : true;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.00633716;
      rise_capacitance : 0.00634731;
      fall_capacitance : 0.006327;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint ("constraint_template_3x3") {
          index_1 ("0.05, 0.15, 1.5");
          index_2 ("0.05, 0.15, 1.5");
          values ("0.264399, 0.303155, 0.988999", \
                    "0.2847, 0.323541, 1.01018", \
                    "0.812139, 0.846295, 1.61298");
        }
        fall_constraint ("constraint_template_3x3") {
          index_1 ("0.05, 0.15, 1.5");
          index_2 ("0.05, 0.15, 1.5");
          values ("0.113877, 0.156739, 0.731451", \
                    "0.0894331, 0.127355, 0.68866", \
                    "0.0978948, 0.146311, 0.688984");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint ("constraint_template_3x3") {
          index_1 ("0.05, 0.15, 1.5");
          index_2 ("0.05, 0.15, 1.5");
          values ("-0.185212, -0.223546, -0.796188", \
                    "-0.218774, -0.257703, -0.818403", \
                    "-0.657673, -0.687094, -1.40417");
        }
        fall_constraint ("constraint_template_3x3") {
          index_1 ("0.05, 0.15, 1.5");
          index_2 ("0.05, 0.15, 1.5");
          values ("-0.018272, -0.0466492, 0.207517", \
                    "-0.0116394, -0.0489445, 0.0261145", \
                    "-0.0108931, -0.0667935, -0.486595");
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
          values ("0.145023, 0.169529, 0.249721, 0.518842, 1.36837", \
                    "0.160665, 0.185151, 0.265355, 0.534742, 1.3843", \
                    "0.201471, 0.225724, 0.305564, 0.57536, 1.42528", \
                    "0.31753, 0.3432, 0.425275, 0.695729, 1.54625", \
                    "0.4961, 0.527643, 0.614915, 0.887525, 1.74021");
        }
        rise_transition ("delay_template_5x5") {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ("0.0482358, 0.0725124, 0.169946, 0.540245, 1.72927", \
                    "0.048351, 0.07256, 0.16997, 0.540274, 1.72927", \
                    "0.04834, 0.0726942, 0.170097, 0.540295, 1.72928", \
                    "0.0546549, 0.0781043, 0.173483, 0.540505, 1.72928", \
                    "0.0767326, 0.0967355, 0.182753, 0.545293, 1.73124");
        }
        cell_fall ("delay_template_5x5") {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ("0.13362, 0.148814, 0.191994, 0.316948, 0.697016", \
                    "0.151196, 0.166343, 0.209571, 0.334572, 0.714651", \
                    "0.197872, 0.212851, 0.256018, 0.381192, 0.761371", \
                    "0.350342, 0.367042, 0.413106, 0.539898, 0.917867", \
                    "0.624703, 0.648816, 0.707979, 0.84549, 1.22902");
        }
        fall_transition ("delay_template_5x5") {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ("0.0311842, 0.0425537, 0.0846931, 0.239873, 0.751715", \
                    "0.0311892, 0.0425881, 0.0847367, 0.239863, 0.751715", \
                    "0.0310946, 0.0427066, 0.0848357, 0.239884, 0.751712", \
                    "0.0387815, 0.0495101, 0.0897048, 0.240954, 0.751731", \
                    "0.0644871, 0.0763176, 0.113383, 0.254131, 0.755718");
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
