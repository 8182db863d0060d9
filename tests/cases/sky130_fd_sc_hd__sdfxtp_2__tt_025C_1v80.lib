/* Written by gileak lib from the project's ngspice runs; do not edit. */
library ("sky130_fd_sc_hd__sdfxtp_2__tt_025C_1v80") {
  define (gileak_models_extrapolated, library, string);
  technology ("cmos");
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, "pf");
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.8;
  default_operating_conditions : "tt_025C_1v80";
  operating_conditions ("tt_025C_1v80") {
    process : 1;
    temperature : 25;
    voltage : 1.8;
  }
  voltage_map ("VPWR", 1.8);
  voltage_map ("VPB", 1.8);
  voltage_map ("VGND", 0);
  voltage_map ("VNB", 0);
  gileak_models_extrapolated : "false";
  cell ("sky130_fd_sc_hd__sdfxtp_2") {
    area : 27.5264;
    cell_leakage_power : 0.01797661;
    pg_pin ("VPWR") {
      pg_type : "primary_power";
      voltage_name : "VPWR";
      related_bias_pin : "VPB";
    }
    pg_pin ("VGND") {
      pg_type : "primary_ground";
      voltage_name : "VGND";
      related_bias_pin : "VNB";
    }
    pg_pin ("VPB") {
      pg_type : "nwell";
      voltage_name : "VPB";
      physical_connection : "device_layer";
    }
    pg_pin ("VNB") {
      pg_type : "pwell";
      voltage_name : "VNB";
      physical_connection : "device_layer";
    }
    ff ("IQ", "IQ_N") {
      clocked_on : "CLK";
      next_state : "(D&!SCE) | (SCD&SCE)";
    }
    leakage_power () {
      when : "!CLK&!D&!SCD&!SCE&!Q";
      related_pg_pin : "VPWR";
      value : 0.01956703;
    }
    leakage_power () {
      when : "!CLK&!D&!SCD&!SCE&Q";
      related_pg_pin : "VPWR";
      value : 0.01299492;
    }
    leakage_power () {
      when : "!CLK&!D&!SCD&SCE&!Q";
      related_pg_pin : "VPWR";
      value : 0.02211532;
    }
    leakage_power () {
      when : "!CLK&!D&!SCD&SCE&Q";
      related_pg_pin : "VPWR";
      value : 0.01554322;
    }
    leakage_power () {
      when : "!CLK&!D&SCD&!SCE&!Q";
      related_pg_pin : "VPWR";
      value : 0.01959909;
    }
    leakage_power () {
      when : "!CLK&!D&SCD&!SCE&Q";
      related_pg_pin : "VPWR";
      value : 0.01302751;
    }
    leakage_power () {
      when : "!CLK&!D&SCD&SCE&!Q";
      related_pg_pin : "VPWR";
      value : 0.01998331;
    }
    leakage_power () {
      when : "!CLK&!D&SCD&SCE&Q";
      related_pg_pin : "VPWR";
      value : 0.01325628;
    }
    leakage_power () {
      when : "!CLK&D&!SCD&!SCE&!Q";
      related_pg_pin : "VPWR";
      value : 0.02228962;
    }
    leakage_power () {
      when : "!CLK&D&!SCD&!SCE&Q";
      related_pg_pin : "VPWR";
      value : 0.01556236;
    }
    leakage_power () {
      when : "!CLK&D&!SCD&SCE&!Q";
      related_pg_pin : "VPWR";
      value : 0.02216959;
    }
    leakage_power () {
      when : "!CLK&D&!SCD&SCE&Q";
      related_pg_pin : "VPWR";
      value : 0.01559825;
    }
    leakage_power () {
      when : "!CLK&D&SCD&!SCE&!Q";
      related_pg_pin : "VPWR";
      value : 0.0222884;
    }
    leakage_power () {
      when : "!CLK&D&SCD&!SCE&Q";
      related_pg_pin : "VPWR";
      value : 0.01556111;
    }
    leakage_power () {
      when : "!CLK&D&SCD&SCE&!Q";
      related_pg_pin : "VPWR";
      value : 0.0223984;
    }
    leakage_power () {
      when : "!CLK&D&SCD&SCE&Q";
      related_pg_pin : "VPWR";
      value : 0.01567173;
    }
    leakage_power () {
      when : "CLK&!D&!SCD&!SCE&!Q";
      related_pg_pin : "VPWR";
      value : 0.01539883;
    }
    leakage_power () {
      when : "CLK&!D&!SCD&!SCE&Q";
      related_pg_pin : "VPWR";
      value : 0.01067424;
    }
    leakage_power () {
      when : "CLK&!D&!SCD&SCE&!Q";
      related_pg_pin : "VPWR";
      value : 0.01794858;
    }
    leakage_power () {
      when : "CLK&!D&!SCD&SCE&Q";
      related_pg_pin : "VPWR";
      value : 0.01322314;
    }
    leakage_power () {
      when : "CLK&!D&SCD&!SCE&!Q";
      related_pg_pin : "VPWR";
      value : 0.01543256;
    }
    leakage_power () {
      when : "CLK&!D&SCD&!SCE&Q";
      related_pg_pin : "VPWR";
      value : 0.01070693;
    }
    leakage_power () {
      when : "CLK&!D&SCD&SCE&!Q";
      related_pg_pin : "VPWR";
      value : 0.0223044;
    }
    leakage_power () {
      when : "CLK&!D&SCD&SCE&Q";
      related_pg_pin : "VPWR";
      value : 0.01742433;
    }
    leakage_power () {
      when : "CLK&D&!SCD&!SCE&!Q";
      related_pg_pin : "VPWR";
      value : 0.02461105;
    }
    leakage_power () {
      when : "CLK&D&!SCD&!SCE&Q";
      related_pg_pin : "VPWR";
      value : 0.01973159;
    }
    leakage_power () {
      when : "CLK&D&!SCD&SCE&!Q";
      related_pg_pin : "VPWR";
      value : 0.01800137;
    }
    leakage_power () {
      when : "CLK&D&!SCD&SCE&Q";
      related_pg_pin : "VPWR";
      value : 0.01327748;
    }
    leakage_power () {
      when : "CLK&D&SCD&!SCE&!Q";
      related_pg_pin : "VPWR";
      value : 0.02460788;
    }
    leakage_power () {
      when : "CLK&D&SCD&!SCE&Q";
      related_pg_pin : "VPWR";
      value : 0.01972754;
    }
    leakage_power () {
      when : "CLK&D&SCD&SCE&!Q";
      related_pg_pin : "VPWR";
      value : 0.02471828;
    }
    leakage_power () {
      when : "CLK&D&SCD&SCE&Q";
      related_pg_pin : "VPWR";
      value : 0.01983728;
    }
    leakage_current () {
      when : "!CLK&!D&!SCD&!SCE&!Q";
      pg_current ("VPWR") {
        value : 3.318214e-10;
      }
      pg_current ("VPB") {
        value : 1.053875e-08;
      }
      pg_current ("VGND") {
        value : -1.076723e-08;
      }
      pg_current ("VNB") {
        value : -1.028947e-10;
      }
    }
    leakage_current () {
      when : "!CLK&!D&!SCD&!SCE&Q";
      pg_current ("VPWR") {
        value : 5.54415e-10;
      }
      pg_current ("VPB") {
        value : 6.664981e-09;
      }
      pg_current ("VGND") {
        value : -7.065756e-09;
      }
      pg_current ("VNB") {
        value : -1.530169e-10;
      }
    }
    leakage_current () {
      when : "!CLK&!D&!SCD&SCE&!Q";
      pg_current ("VPWR") {
        value : 3.09577e-10;
      }
      pg_current ("VPB") {
        value : 1.197671e-08;
      }
      pg_current ("VGND") {
        value : -1.217325e-08;
      }
      pg_current ("VNB") {
        value : -1.128547e-10;
      }
    }
    leakage_current () {
      when : "!CLK&!D&!SCD&SCE&Q";
      pg_current ("VPWR") {
        value : 5.321759e-10;
      }
      pg_current ("VPB") {
        value : 8.102942e-09;
      }
      pg_current ("VGND") {
        value : -8.471778e-09;
      }
      pg_current ("VNB") {
        value : -1.629769e-10;
      }
    }
    leakage_current () {
      when : "!CLK&!D&SCD&!SCE&!Q";
      pg_current ("VPWR") {
        value : 3.499766e-10;
      }
      pg_current ("VPB") {
        value : 1.05384e-08;
      }
      pg_current ("VGND") {
        value : -1.079612e-08;
      }
      pg_current ("VNB") {
        value : -9.215161e-11;
      }
    }
    leakage_current () {
      when : "!CLK&!D&SCD&!SCE&Q";
      pg_current ("VPWR") {
        value : 5.725672e-10;
      }
      pg_current ("VPB") {
        value : 6.664939e-09;
      }
      pg_current ("VGND") {
        value : -7.094646e-09;
      }
      pg_current ("VNB") {
        value : -1.422738e-10;
      }
    }
    leakage_current () {
      when : "!CLK&!D&SCD&SCE&!Q";
      pg_current ("VPWR") {
        value : 3.675688e-10;
      }
      pg_current ("VPB") {
        value : 1.073427e-08;
      }
      pg_current ("VGND") {
        value : -1.106231e-08;
      }
      pg_current ("VNB") {
        value : -4.021894e-11;
      }
    }
    leakage_current () {
      when : "!CLK&!D&SCD&SCE&Q";
      pg_current ("VPWR") {
        value : 5.041766e-10;
      }
      pg_current ("VPB") {
        value : 6.860422e-09;
      }
      pg_current ("VGND") {
        value : -7.274892e-09;
      }
      pg_current ("VNB") {
        value : -9.028247e-11;
      }
    }
    leakage_current () {
      when : "!CLK&D&!SCD&!SCE&!Q";
      pg_current ("VPWR") {
        value : 4.049859e-10;
      }
      pg_current ("VPB") {
        value : 1.197814e-08;
      }
      pg_current ("VGND") {
        value : -1.233305e-08;
      }
      pg_current ("VNB") {
        value : -5.024254e-11;
      }
    }
    leakage_current () {
      when : "!CLK&D&!SCD&!SCE&Q";
      pg_current ("VPWR") {
        value : 5.416015e-10;
      }
      pg_current ("VPB") {
        value : 8.104156e-09;
      }
      pg_current ("VGND") {
        value : -8.545627e-09;
      }
      pg_current ("VNB") {
        value : -1.003061e-10;
      }
    }
    leakage_current () {
      when : "!CLK&D&!SCD&SCE&!Q";
      pg_current ("VPWR") {
        value : 3.397751e-10;
      }
      pg_current ("VPB") {
        value : 1.197666e-08;
      }
      pg_current ("VGND") {
        value : -1.21942e-08;
      }
      pg_current ("VNB") {
        value : -1.220951e-10;
      }
    }
    leakage_current () {
      when : "!CLK&D&!SCD&SCE&Q";
      pg_current ("VPWR") {
        value : 5.623748e-10;
      }
      pg_current ("VPB") {
        value : 8.103317e-09;
      }
      pg_current ("VGND") {
        value : -8.492727e-09;
      }
      pg_current ("VNB") {
        value : -1.722173e-10;
      }
    }
    leakage_current () {
      when : "!CLK&D&SCD&!SCE&!Q";
      pg_current ("VPWR") {
        value : 3.992874e-10;
      }
      pg_current ("VPB") {
        value : 1.198316e-08;
      }
      pg_current ("VGND") {
        value : -1.233155e-08;
      }
      pg_current ("VNB") {
        value : -5.024254e-11;
      }
    }
    leakage_current () {
      when : "!CLK&D&SCD&!SCE&Q";
      pg_current ("VPWR") {
        value : 5.358994e-10;
      }
      pg_current ("VPB") {
        value : 8.109159e-09;
      }
      pg_current ("VGND") {
        value : -8.544124e-09;
      }
      pg_current ("VNB") {
        value : -1.003061e-10;
      }
    }
    leakage_current () {
      when : "!CLK&D&SCD&SCE&!Q";
      pg_current ("VPWR") {
        value : 3.634289e-10;
      }
      pg_current ("VPB") {
        value : 1.208013e-08;
      }
      pg_current ("VGND") {
        value : -1.240316e-08;
      }
      pg_current ("VNB") {
        value : -4.021896e-11;
      }
    }
    leakage_current () {
      when : "!CLK&D&SCD&SCE&Q";
      pg_current ("VPWR") {
        value : 5.000427e-10;
      }
      pg_current ("VPB") {
        value : 8.20647e-09;
      }
      pg_current ("VGND") {
        value : -8.615737e-09;
      }
      pg_current ("VNB") {
        value : -9.028249e-11;
      }
    }
    leakage_current () {
      when : "CLK&!D&!SCD&!SCE&!Q";
      pg_current ("VPWR") {
        value : 3.59449e-10;
      }
      pg_current ("VPB") {
        value : 8.195458e-09;
      }
      pg_current ("VGND") {
        value : -8.443958e-09;
      }
      pg_current ("VNB") {
        value : -1.109321e-10;
      }
    }
    leakage_current () {
      when : "CLK&!D&!SCD&!SCE&Q";
      pg_current ("VPWR") {
        value : 6.173994e-10;
      }
      pg_current ("VPB") {
        value : 5.312736e-09;
      }
      pg_current ("VGND") {
        value : -5.79645e-09;
      }
      pg_current ("VNB") {
        value : -1.3309e-10;
      }
    }
    leakage_current () {
      when : "CLK&!D&!SCD&SCE&!Q";
      pg_current ("VPWR") {
        value : 3.372116e-10;
      }
      pg_current ("VPB") {
        value : 9.634224e-09;
      }
      pg_current ("VGND") {
        value : -9.84998e-09;
      }
      pg_current ("VNB") {
        value : -1.208921e-10;
      }
    }
    leakage_current () {
      when : "CLK&!D&!SCD&SCE&Q";
      pg_current ("VPWR") {
        value : 5.951593e-10;
      }
      pg_current ("VPB") {
        value : 6.75103e-09;
      }
      pg_current ("VGND") {
        value : -7.202472e-09;
      }
      pg_current ("VNB") {
        value : -1.4305e-10;
      }
    }
    leakage_current () {
      when : "CLK&!D&SCD&!SCE&!Q";
      pg_current ("VPWR") {
        value : 3.775903e-10;
      }
      pg_current ("VPB") {
        value : 8.196055e-09;
      }
      pg_current ("VGND") {
        value : -8.472847e-09;
      }
      pg_current ("VNB") {
        value : -1.00189e-10;
      }
    }
    leakage_current () {
      when : "CLK&!D&SCD&!SCE&Q";
      pg_current ("VPWR") {
        value : 6.355498e-10;
      }
      pg_current ("VPB") {
        value : 5.312743e-09;
      }
      pg_current ("VGND") {
        value : -5.82534e-09;
      }
      pg_current ("VNB") {
        value : -1.223469e-10;
      }
    }
    leakage_current () {
      when : "CLK&!D&SCD&SCE&!Q";
      pg_current ("VPWR") {
        value : 3.045966e-10;
      }
      pg_current ("VPB") {
        value : 1.208674e-08;
      }
      pg_current ("VGND") {
        value : -1.233162e-08;
      }
      pg_current ("VNB") {
        value : -6.01458e-11;
      }
    }
    leakage_current () {
      when : "CLK&!D&SCD&SCE&Q";
      pg_current ("VPWR") {
        value : 4.76552e-10;
      }
      pg_current ("VPB") {
        value : 9.203631e-09;
      }
      pg_current ("VGND") {
        value : -9.59818e-09;
      }
      pg_current ("VNB") {
        value : -8.224507e-11;
      }
    }
    leakage_current () {
      when : "CLK&D&!SCD&!SCE&!Q";
      pg_current ("VPWR") {
        value : 3.420181e-10;
      }
      pg_current ("VPB") {
        value : 1.333079e-08;
      }
      pg_current ("VGND") {
        value : -1.360236e-08;
      }
      pg_current ("VNB") {
        value : -7.016939e-11;
      }
    }
    leakage_current () {
      when : "CLK&D&!SCD&!SCE&Q";
      pg_current ("VPWR") {
        value : 5.139621e-10;
      }
      pg_current ("VPB") {
        value : 1.044803e-08;
      }
      pg_current ("VGND") {
        value : -1.086892e-08;
      }
      pg_current ("VNB") {
        value : -9.226788e-11;
      }
    }
    leakage_current () {
      when : "CLK&D&!SCD&SCE&!Q";
      pg_current ("VPWR") {
        value : 3.674014e-10;
      }
      pg_current ("VPB") {
        value : 9.633364e-09;
      }
      pg_current ("VGND") {
        value : -9.870929e-09;
      }
      pg_current ("VNB") {
        value : -1.301325e-10;
      }
    }
    leakage_current () {
      when : "CLK&D&!SCD&SCE&Q";
      pg_current ("VPWR") {
        value : 6.253522e-10;
      }
      pg_current ("VPB") {
        value : 6.75103e-09;
      }
      pg_current ("VGND") {
        value : -7.223421e-09;
      }
      pg_current ("VNB") {
        value : -1.522897e-10;
      }
    }
    leakage_current () {
      when : "CLK&D&SCD&!SCE&!Q";
      pg_current ("VPWR") {
        value : 3.363273e-10;
      }
      pg_current ("VPB") {
        value : 1.333472e-08;
      }
      pg_current ("VGND") {
        value : -1.360085e-08;
      }
      pg_current ("VNB") {
        value : -7.016939e-11;
      }
    }
    leakage_current () {
      when : "CLK&D&SCD&!SCE&Q";
      pg_current ("VPWR") {
        value : 5.0828e-10;
      }
      pg_current ("VPB") {
        value : 1.045147e-08;
      }
      pg_current ("VGND") {
        value : -1.086741e-08;
      }
      pg_current ("VNB") {
        value : -9.226788e-11;
      }
    }
    leakage_current () {
      when : "CLK&D&SCD&SCE&!Q";
      pg_current ("VPWR") {
        value : 3.004671e-10;
      }
      pg_current ("VPB") {
        value : 1.343191e-08;
      }
      pg_current ("VGND") {
        value : -1.367247e-08;
      }
      pg_current ("VNB") {
        value : -6.014581e-11;
      }
    }
    leakage_current () {
      when : "CLK&D&SCD&SCE&Q";
      pg_current ("VPWR") {
        value : 4.724129e-10;
      }
      pg_current ("VPB") {
        value : 1.05483e-08;
      }
      pg_current ("VGND") {
        value : -1.093903e-08;
      }
      pg_current ("VNB") {
        value : -8.22443e-11;
      }
    }
    pin ("CLK") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.001227905;
      rise_capacitance : 0.001227905;
      fall_capacitance : 0.001060275;
      clock : true;
    }
    pin ("D") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.001192603;
      rise_capacitance : 0.001192603;
      fall_capacitance : 0.001039058;
    }
    pin ("SCD") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.001233874;
      rise_capacitance : 0.001233874;
      fall_capacitance : 0.001049578;
    }
    pin ("SCE") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.002454178;
      rise_capacitance : 0.002454178;
      fall_capacitance : 0.002100923;
    }
    pin ("Q") {
      direction : output;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      function : "IQ";
    }
  }
}
