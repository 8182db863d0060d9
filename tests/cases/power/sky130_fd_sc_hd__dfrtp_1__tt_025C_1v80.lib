/* Written by gileak lib from the project's ngspice runs; do not edit. */
library ("sky130_fd_sc_hd__dfrtp_1__tt_025C_1v80") {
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
  cell ("sky130_fd_sc_hd__dfrtp_1") {
    area : 25.024;
    cell_leakage_power : 0.01773985;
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
      next_state : "D";
      clear : "!RESET_B";
    }
    leakage_power () {
      when : "!CLK&!D&!RESET_B";
      related_pg_pin : "VPWR";
      value : 0.01657852;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&!Q";
      related_pg_pin : "VPWR";
      value : 0.01661138;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&Q";
      related_pg_pin : "VPWR";
      value : 0.01810653;
    }
    leakage_power () {
      when : "!CLK&D&!RESET_B";
      related_pg_pin : "VPWR";
      value : 0.01818201;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&!Q";
      related_pg_pin : "VPWR";
      value : 0.01821503;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&Q";
      related_pg_pin : "VPWR";
      value : 0.01955357;
    }
    leakage_power () {
      when : "CLK&!D&!RESET_B";
      related_pg_pin : "VPWR";
      value : 0.01239021;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&!Q";
      related_pg_pin : "VPWR";
      value : 0.01244454;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&Q";
      related_pg_pin : "VPWR";
      value : 0.01587516;
    }
    leakage_power () {
      when : "CLK&D&!RESET_B";
      related_pg_pin : "VPWR";
      value : 0.02051194;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&!Q";
      related_pg_pin : "VPWR";
      value : 0.02056656;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&Q";
      related_pg_pin : "VPWR";
      value : 0.02384279;
    }
    leakage_current () {
      when : "!CLK&!D&!RESET_B";
      pg_current ("VPWR") {
        value : 1.633346e-10;
      }
      pg_current ("VPB") {
        value : 9.046958e-09;
      }
      pg_current ("VGND") {
        value : -9.126232e-09;
      }
      pg_current ("VNB") {
        value : -8.399733e-11;
      }
    }
    leakage_current () {
      when : "!CLK&!D&RESET_B&!Q";
      pg_current ("VPWR") {
        value : 1.815874e-10;
      }
      pg_current ("VPB") {
        value : 9.046958e-09;
      }
      pg_current ("VGND") {
        value : -9.156434e-09;
      }
      pg_current ("VNB") {
        value : -7.204462e-11;
      }
    }
    leakage_current () {
      when : "!CLK&!D&RESET_B&Q";
      pg_current ("VPWR") {
        value : 3.686829e-10;
      }
      pg_current ("VPB") {
        value : 9.690498e-09;
      }
      pg_current ("VGND") {
        value : -9.946727e-09;
      }
      pg_current ("VNB") {
        value : -1.121432e-10;
      }
    }
    leakage_current () {
      when : "!CLK&D&!RESET_B";
      pg_current ("VPWR") {
        value : 2.51861e-10;
      }
      pg_current ("VPB") {
        value : 9.849253e-09;
      }
      pg_current ("VGND") {
        value : -1.005037e-08;
      }
      pg_current ("VNB") {
        value : -5.090222e-11;
      }
    }
    leakage_current () {
      when : "!CLK&D&RESET_B&!Q";
      pg_current ("VPWR") {
        value : 2.677446e-10;
      }
      pg_current ("VPB") {
        value : 9.851717e-09;
      }
      pg_current ("VGND") {
        value : -1.007906e-08;
      }
      pg_current ("VNB") {
        value : -4.01591e-11;
      }
    }
    leakage_current () {
      when : "!CLK&D&RESET_B&Q";
      pg_current ("VPWR") {
        value : 3.688551e-10;
      }
      pg_current ("VPB") {
        value : 1.049424e-08;
      }
      pg_current ("VGND") {
        value : -1.078342e-08;
      }
      pg_current ("VNB") {
        value : -8.019907e-11;
      }
    }
    leakage_current () {
      when : "CLK&!D&!RESET_B";
      pg_current ("VPWR") {
        value : 1.789029e-10;
      }
      pg_current ("VPB") {
        value : 6.704547e-09;
      }
      pg_current ("VGND") {
        value : -6.782651e-09;
      }
      pg_current ("VNB") {
        value : -1.002864e-10;
      }
    }
    leakage_current () {
      when : "CLK&!D&RESET_B&!Q";
      pg_current ("VPWR") {
        value : 2.092059e-10;
      }
      pg_current ("VPB") {
        value : 6.704429e-09;
      }
      pg_current ("VGND") {
        value : -6.83316e-09;
      }
      pg_current ("VNB") {
        value : -8.008202e-11;
      }
    }
    leakage_current () {
      when : "CLK&!D&RESET_B&Q";
      pg_current ("VPWR") {
        value : 4.338188e-10;
      }
      pg_current ("VPB") {
        value : 8.385716e-09;
      }
      pg_current ("VGND") {
        value : -8.727288e-09;
      }
      pg_current ("VNB") {
        value : -9.221637e-11;
      }
    }
    leakage_current () {
      when : "CLK&D&!RESET_B";
      pg_current ("VPWR") {
        value : 1.7404e-10;
      }
      pg_current ("VPB") {
        value : 1.122148e-08;
      }
      pg_current ("VGND") {
        value : -1.131503e-08;
      }
      pg_current ("VNB") {
        value : -8.029039e-11;
      }
    }
    leakage_current () {
      when : "CLK&D&RESET_B&!Q";
      pg_current ("VPWR") {
        value : 2.043461e-10;
      }
      pg_current ("VPB") {
        value : 1.122152e-08;
      }
      pg_current ("VGND") {
        value : -1.136553e-08;
      }
      pg_current ("VNB") {
        value : -6.008596e-11;
      }
    }
    leakage_current () {
      when : "CLK&D&RESET_B&Q";
      pg_current ("VPWR") {
        value : 3.429661e-10;
      }
      pg_current ("VPB") {
        value : 1.290303e-08;
      }
      pg_current ("VGND") {
        value : -1.317373e-08;
      }
      pg_current ("VNB") {
        value : -7.216168e-11;
      }
    }
    pin ("CLK") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.0012279;
      rise_capacitance : 0.0012279;
      fall_capacitance : 0.001060282;
      clock : true;
    }
    pin ("D") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.0009711949;
      rise_capacitance : 0.0009711949;
      fall_capacitance : 0.0009079442;
    }
    pin ("RESET_B") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.001865026;
      rise_capacitance : 0.001865026;
      fall_capacitance : 0.001840245;
    }
    pin ("Q") {
      direction : output;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      function : "IQ";
    }
  }
}
