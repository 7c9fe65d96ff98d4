/* A made-up library of one cell for the limit cases of scripts/bench_check.tcl and
   scripts/liberty_check.tcl: every figure is also in bench.txt, at a grid point, so each
   case moves one Liberty figure relative to the bench.
   cell_leakage_power is the mean of the leakage_power states. */
library ("sky130_fcg_sc_hd__limit") {
  time_unit : "1ns";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  cell ("sky130_fcg_sc_hd__limit_1") {
    area : 16.2656;
    cell_leakage_power : 0.0200015;
    leakage_power () {
      when : "!CLK&!GATE";
      value : 0.0100013;
    }
    leakage_power () {
      when : "!CLK&GATE";
      value : 0.0300017;
    }
    leakage_power () {
      when : "CLK&!GATE&!IQ";
      value : 0.0150011;
    }
    leakage_power () {
      when : "CLK&!GATE&IQ";
      value : 0.0250019;
    }
    leakage_power () {
      when : "CLK&GATE&!IQ";
      value : 0.0180013;
    }
    leakage_power () {
      when : "CLK&GATE&IQ";
      value : 0.0220017;
    }
    pin ("CLK") {
      direction : "input";
      capacitance : 0.0050013;
      rise_capacitance : 0.0050011;
      fall_capacitance : 0.0050015;
    }
    pin ("GATE") {
      direction : "input";
      capacitance : 0.0020023;
      rise_capacitance : 0.0020021;
      fall_capacitance : 0.0020025;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint ("constraint_template_2x2") {
          index_1 ("0.05, 0.15");
          index_2 ("0.05, 0.15");
          values ("0.200011, 0.250013", "0.220017, 0.270019");
        }
        fall_constraint ("constraint_template_2x2") {
          index_1 ("0.05, 0.15");
          index_2 ("0.05, 0.15");
          values ("0.150023, 0.190027", "0.170029, 0.210031");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint ("constraint_template_2x2") {
          index_1 ("0.05, 0.15");
          index_2 ("0.05, 0.15");
          values ("-0.030013, -0.040019", "-0.050023, -0.060029");
        }
        fall_constraint ("constraint_template_2x2") {
          index_1 ("0.05, 0.15");
          index_2 ("0.05, 0.15");
          values ("-0.150017, -0.160021", "-0.170027, -0.180031");
        }
      }
    }
    pin ("GCLK") {
      direction : "output";
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("delay_template_2x2") {
          index_1 ("0.05, 0.2");
          index_2 ("0.005, 0.02");
          values ("0.100017, 0.150019", "0.180023, 0.020011");
        }
        rise_transition ("delay_template_2x2") {
          index_1 ("0.05, 0.2");
          index_2 ("0.005, 0.02");
          values ("0.150029, 0.080023", "0.110027, 0.020023");
        }
        cell_fall ("delay_template_2x2") {
          index_1 ("0.05, 0.2");
          index_2 ("0.005, 0.02");
          values ("0.090013, 0.140017", "0.170029, 0.030017");
        }
        fall_transition ("delay_template_2x2") {
          index_1 ("0.05, 0.2");
          index_2 ("0.005, 0.02");
          values ("0.120031, 0.070019", "0.100031, 0.010007");
        }
      }
    }
  }
}
