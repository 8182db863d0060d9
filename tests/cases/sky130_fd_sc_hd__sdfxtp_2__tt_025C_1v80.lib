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
    cell_leakage_power : 0.01797675;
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
      when : "!CLK&!D&!SCD&!SCE&!IQ";
      related_pg_pin : "VPWR";
      value : 0.00059728;
    }
    leakage_power () {
      when : "!CLK&!D&!SCD&!SCE&!IQ";
      related_pg_pin : "VPB";
      value : 0.0189697;
    }
    leakage_power () {
      when : "!CLK&!D&!SCD&!SCE&IQ";
      related_pg_pin : "VPWR";
      value : 0.0009979533;
    }
    leakage_power () {
      when : "!CLK&!D&!SCD&!SCE&IQ";
      related_pg_pin : "VPB";
      value : 0.01199697;
    }
    leakage_power () {
      when : "!CLK&!D&!SCD&SCE&!IQ";
      related_pg_pin : "VPWR";
      value : 0.0005572574;
    }
    leakage_power () {
      when : "!CLK&!D&!SCD&SCE&!IQ";
      related_pg_pin : "VPB";
      value : 0.02155798;
    }
    leakage_power () {
      when : "!CLK&!D&!SCD&SCE&IQ";
      related_pg_pin : "VPWR";
      value : 0.0009579166;
    }
    leakage_power () {
      when : "!CLK&!D&!SCD&SCE&IQ";
      related_pg_pin : "VPB";
      value : 0.0145853;
    }
    leakage_power () {
      when : "!CLK&!D&SCD&!SCE&!IQ";
      related_pg_pin : "VPWR";
      value : 0.0006299461;
    }
    leakage_power () {
      when : "!CLK&!D&SCD&!SCE&!IQ";
      related_pg_pin : "VPB";
      value : 0.0189697;
    }
    leakage_power () {
      when : "!CLK&!D&SCD&!SCE&IQ";
      related_pg_pin : "VPWR";
      value : 0.001030618;
    }
    leakage_power () {
      when : "!CLK&!D&SCD&!SCE&IQ";
      related_pg_pin : "VPB";
      value : 0.01199697;
    }
    leakage_power () {
      when : "!CLK&!D&SCD&SCE&!IQ";
      related_pg_pin : "VPWR";
      value : 0.0006616161;
    }
    leakage_power () {
      when : "!CLK&!D&SCD&SCE&!IQ";
      related_pg_pin : "VPB";
      value : 0.01932312;
    }
    leakage_power () {
      when : "!CLK&!D&SCD&SCE&IQ";
      related_pg_pin : "VPWR";
      value : 0.0009075209;
    }
    leakage_power () {
      when : "!CLK&!D&SCD&SCE&IQ";
      related_pg_pin : "VPB";
      value : 0.01235048;
    }
    leakage_power () {
      when : "!CLK&D&!SCD&!SCE&!IQ";
      related_pg_pin : "VPWR";
      value : 0.0007289684;
    }
    leakage_power () {
      when : "!CLK&D&!SCD&!SCE&!IQ";
      related_pg_pin : "VPB";
      value : 0.02156244;
    }
    leakage_power () {
      when : "!CLK&D&!SCD&!SCE&IQ";
      related_pg_pin : "VPWR";
      value : 0.0009748796;
    }
    leakage_power () {
      when : "!CLK&D&!SCD&!SCE&IQ";
      related_pg_pin : "VPB";
      value : 0.01458969;
    }
    leakage_power () {
      when : "!CLK&D&!SCD&SCE&!IQ";
      related_pg_pin : "VPWR";
      value : 0.0006115998;
    }
    leakage_power () {
      when : "!CLK&D&!SCD&SCE&!IQ";
      related_pg_pin : "VPB";
      value : 0.02155803;
    }
    leakage_power () {
      when : "!CLK&D&!SCD&SCE&IQ";
      related_pg_pin : "VPWR";
      value : 0.001012262;
    }
    leakage_power () {
      when : "!CLK&D&!SCD&SCE&IQ";
      related_pg_pin : "VPB";
      value : 0.01458486;
    }
    leakage_power () {
      when : "!CLK&D&SCD&!SCE&!IQ";
      related_pg_pin : "VPWR";
      value : 0.0007187399;
    }
    leakage_power () {
      when : "!CLK&D&SCD&!SCE&!IQ";
      related_pg_pin : "VPB";
      value : 0.02156776;
    }
    leakage_power () {
      when : "!CLK&D&SCD&!SCE&IQ";
      related_pg_pin : "VPWR";
      value : 0.000964637;
    }
    leakage_power () {
      when : "!CLK&D&SCD&!SCE&IQ";
      related_pg_pin : "VPB";
      value : 0.01459485;
    }
    leakage_power () {
      when : "!CLK&D&SCD&SCE&!IQ";
      related_pg_pin : "VPWR";
      value : 0.0006541767;
    }
    leakage_power () {
      when : "!CLK&D&SCD&SCE&!IQ";
      related_pg_pin : "VPB";
      value : 0.02174293;
    }
    leakage_power () {
      when : "!CLK&D&SCD&SCE&IQ";
      related_pg_pin : "VPWR";
      value : 0.0009000855;
    }
    leakage_power () {
      when : "!CLK&D&SCD&SCE&IQ";
      related_pg_pin : "VPB";
      value : 0.01477004;
    }
    leakage_power () {
      when : "CLK&!D&!SCD&!SCE&!IQ";
      related_pg_pin : "VPWR";
      value : 0.0006470137;
    }
    leakage_power () {
      when : "CLK&!D&!SCD&!SCE&!IQ";
      related_pg_pin : "VPB";
      value : 0.01475267;
    }
    leakage_power () {
      when : "CLK&!D&!SCD&!SCE&IQ";
      related_pg_pin : "VPWR";
      value : 0.001111328;
    }
    leakage_power () {
      when : "CLK&!D&!SCD&!SCE&IQ";
      related_pg_pin : "VPB";
      value : 0.009563325;
    }
    leakage_power () {
      when : "CLK&!D&!SCD&SCE&!IQ";
      related_pg_pin : "VPWR";
      value : 0.000606984;
    }
    leakage_power () {
      when : "CLK&!D&!SCD&SCE&!IQ";
      related_pg_pin : "VPB";
      value : 0.0173411;
    }
    leakage_power () {
      when : "CLK&!D&!SCD&SCE&IQ";
      related_pg_pin : "VPWR";
      value : 0.001071274;
    }
    leakage_power () {
      when : "CLK&!D&!SCD&SCE&IQ";
      related_pg_pin : "VPB";
      value : 0.01215185;
    }
    leakage_power () {
      when : "CLK&!D&SCD&!SCE&!IQ";
      related_pg_pin : "VPWR";
      value : 0.0006796852;
    }
    leakage_power () {
      when : "CLK&!D&SCD&!SCE&!IQ";
      related_pg_pin : "VPB";
      value : 0.0147528;
    }
    leakage_power () {
      when : "CLK&!D&SCD&!SCE&IQ";
      related_pg_pin : "VPWR";
      value : 0.001143979;
    }
    leakage_power () {
      when : "CLK&!D&SCD&!SCE&IQ";
      related_pg_pin : "VPB";
      value : 0.009562925;
    }
    leakage_power () {
      when : "CLK&!D&SCD&SCE&!IQ";
      related_pg_pin : "VPWR";
      value : 0.0005482786;
    }
    leakage_power () {
      when : "CLK&!D&SCD&SCE&!IQ";
      related_pg_pin : "VPB";
      value : 0.02175642;
    }
    leakage_power () {
      when : "CLK&!D&SCD&SCE&IQ";
      related_pg_pin : "VPWR";
      value : 0.0008577998;
    }
    leakage_power () {
      when : "CLK&!D&SCD&SCE&IQ";
      related_pg_pin : "VPB";
      value : 0.01656657;
    }
    leakage_power () {
      when : "CLK&D&!SCD&!SCE&!IQ";
      related_pg_pin : "VPWR";
      value : 0.0006156279;
    }
    leakage_power () {
      when : "CLK&D&!SCD&!SCE&!IQ";
      related_pg_pin : "VPB";
      value : 0.02399523;
    }
    leakage_power () {
      when : "CLK&D&!SCD&!SCE&IQ";
      related_pg_pin : "VPWR";
      value : 0.0009251584;
    }
    leakage_power () {
      when : "CLK&D&!SCD&!SCE&IQ";
      related_pg_pin : "VPB";
      value : 0.01880528;
    }
    leakage_power () {
      when : "CLK&D&!SCD&SCE&!IQ";
      related_pg_pin : "VPWR";
      value : 0.0006613272;
    }
    leakage_power () {
      when : "CLK&D&!SCD&SCE&!IQ";
      related_pg_pin : "VPB";
      value : 0.01734185;
    }
    leakage_power () {
      when : "CLK&D&!SCD&SCE&IQ";
      related_pg_pin : "VPWR";
      value : 0.001125628;
    }
    leakage_power () {
      when : "CLK&D&!SCD&SCE&IQ";
      related_pg_pin : "VPB";
      value : 0.01215185;
    }
    leakage_power () {
      when : "CLK&D&SCD&!SCE&!IQ";
      related_pg_pin : "VPWR";
      value : 0.0006053798;
    }
    leakage_power () {
      when : "CLK&D&SCD&!SCE&!IQ";
      related_pg_pin : "VPB";
      value : 0.02400292;
    }
    leakage_power () {
      when : "CLK&D&SCD&!SCE&IQ";
      related_pg_pin : "VPWR";
      value : 0.0009148791;
    }
    leakage_power () {
      when : "CLK&D&SCD&!SCE&IQ";
      related_pg_pin : "VPB";
      value : 0.01881373;
    }
    leakage_power () {
      when : "CLK&D&SCD&SCE&!IQ";
      related_pg_pin : "VPWR";
      value : 0.0005408416;
    }
    leakage_power () {
      when : "CLK&D&SCD&SCE&!IQ";
      related_pg_pin : "VPB";
      value : 0.02417778;
    }
    leakage_power () {
      when : "CLK&D&SCD&SCE&IQ";
      related_pg_pin : "VPWR";
      value : 0.0008503588;
    }
    leakage_power () {
      when : "CLK&D&SCD&SCE&IQ";
      related_pg_pin : "VPB";
      value : 0.0189879;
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
