/* Written by gileak lib from the project's ngspice runs; do not edit. */
library ("sky130_fd_sc_hd__dlxtn_1__tt_025C_1v80") {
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
  cell ("sky130_fd_sc_hd__dlxtn_1") {
    area : 15.0144;
    cell_leakage_power : 0.009155555;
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
    latch ("IQ", "IQ_N") {
      enable : "!GATE_N";
      data_in : "D";
    }
    leakage_power () {
      when : "!D&!GATE_N&!IQ";
      related_pg_pin : "VPWR";
      value : 0.0003932151;
    }
    leakage_power () {
      when : "!D&!GATE_N&!IQ";
      related_pg_pin : "VPB";
      value : 0.009521371;
    }
    leakage_power () {
      when : "!D&GATE_N&!IQ";
      related_pg_pin : "VPWR";
      value : 0.0003888733;
    }
    leakage_power () {
      when : "!D&GATE_N&!IQ";
      related_pg_pin : "VPB";
      value : 0.009564624;
    }
    leakage_power () {
      when : "!D&GATE_N&IQ";
      related_pg_pin : "VPWR";
      value : 0.0005715288;
    }
    leakage_power () {
      when : "!D&GATE_N&IQ";
      related_pg_pin : "VPB";
      value : 0.005304057;
    }
    leakage_power () {
      when : "D&!GATE_N&IQ";
      related_pg_pin : "VPWR";
      value : 0.000460822;
    }
    leakage_power () {
      when : "D&!GATE_N&IQ";
      related_pg_pin : "VPB";
      value : 0.007893323;
    }
    leakage_power () {
      when : "D&GATE_N&!IQ";
      related_pg_pin : "VPWR";
      value : 0.0003311679;
    }
    leakage_power () {
      when : "D&GATE_N&!IQ";
      related_pg_pin : "VPB";
      value : 0.01215057;
    }
    leakage_power () {
      when : "D&GATE_N&IQ";
      related_pg_pin : "VPWR";
      value : 0.0004608142;
    }
    leakage_power () {
      when : "D&GATE_N&IQ";
      related_pg_pin : "VPB";
      value : 0.007892961;
    }
    pin ("D") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.00123453;
      rise_capacitance : 0.00123453;
      fall_capacitance : 0.001059462;
    }
    pin ("GATE_N") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.001230353;
      rise_capacitance : 0.001230353;
      fall_capacitance : 0.001059993;
      clock : true;
    }
    pin ("Q") {
      direction : output;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      function : "IQ";
    }
  }
}
