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
      when : "!CLK&!D&!RESET_B&!IQ";
      related_pg_pin : "VPWR";
      value : 0.0002940023;
    }
    leakage_power () {
      when : "!CLK&!D&!RESET_B&!IQ";
      related_pg_pin : "VPB";
      value : 0.01628452;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&!IQ";
      related_pg_pin : "VPWR";
      value : 0.0003268573;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&!IQ";
      related_pg_pin : "VPB";
      value : 0.01628452;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&IQ";
      related_pg_pin : "VPWR";
      value : 0.0006636293;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&IQ";
      related_pg_pin : "VPB";
      value : 0.0174429;
    }
    leakage_power () {
      when : "!CLK&D&!RESET_B&!IQ";
      related_pg_pin : "VPWR";
      value : 0.0004533499;
    }
    leakage_power () {
      when : "!CLK&D&!RESET_B&!IQ";
      related_pg_pin : "VPB";
      value : 0.01772866;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&!IQ";
      related_pg_pin : "VPWR";
      value : 0.0004819403;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&!IQ";
      related_pg_pin : "VPB";
      value : 0.01773309;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&IQ";
      related_pg_pin : "VPWR";
      value : 0.0006639392;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&IQ";
      related_pg_pin : "VPB";
      value : 0.01888963;
    }
    leakage_power () {
      when : "CLK&!D&!RESET_B&!IQ";
      related_pg_pin : "VPWR";
      value : 0.0003220252;
    }
    leakage_power () {
      when : "CLK&!D&!RESET_B&!IQ";
      related_pg_pin : "VPB";
      value : 0.01206818;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&!IQ";
      related_pg_pin : "VPWR";
      value : 0.0003765706;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&!IQ";
      related_pg_pin : "VPB";
      value : 0.01206797;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&IQ";
      related_pg_pin : "VPWR";
      value : 0.0007808738;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&IQ";
      related_pg_pin : "VPB";
      value : 0.01509429;
    }
    leakage_power () {
      when : "CLK&D&!RESET_B&!IQ";
      related_pg_pin : "VPWR";
      value : 0.0003132721;
    }
    leakage_power () {
      when : "CLK&D&!RESET_B&!IQ";
      related_pg_pin : "VPB";
      value : 0.02019867;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&!IQ";
      related_pg_pin : "VPWR";
      value : 0.000367823;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&!IQ";
      related_pg_pin : "VPB";
      value : 0.02019874;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&IQ";
      related_pg_pin : "VPWR";
      value : 0.000617339;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&IQ";
      related_pg_pin : "VPB";
      value : 0.02322545;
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
