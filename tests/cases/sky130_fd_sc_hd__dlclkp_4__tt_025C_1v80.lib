/* Written by gileak lib from the project's ngspice runs; do not edit. */
library ("sky130_fd_sc_hd__dlclkp_4__tt_025C_1v80") {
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
  cell ("sky130_fd_sc_hd__dlclkp_4") {
    area : 21.2704;
    cell_leakage_power : 0.01584316;
    clock_gating_integrated_cell : "latch_posedge";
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
      enable : "!CLK";
      data_in : "GATE";
    }
    leakage_power () {
      when : "!CLK&!GATE";
      related_pg_pin : "VPWR";
      value : 0.01649083;
    }
    leakage_power () {
      when : "!CLK&GATE";
      related_pg_pin : "VPWR";
      value : 0.01822452;
    }
    leakage_power () {
      when : "CLK&!GATE&!GCLK";
      related_pg_pin : "VPWR";
      value : 0.01665417;
    }
    leakage_power () {
      when : "CLK&!GATE&GCLK";
      related_pg_pin : "VPWR";
      value : 0.01349386;
    }
    leakage_power () {
      when : "CLK&GATE&!GCLK";
      related_pg_pin : "VPWR";
      value : 0.01670279;
    }
    leakage_power () {
      when : "CLK&GATE&GCLK";
      related_pg_pin : "VPWR";
      value : 0.01349278;
    }
    leakage_current () {
      when : "!CLK&!GATE";
      pg_current ("VPWR") {
        value : 1.777953e-10;
      }
      pg_current ("VPB") {
        value : 8.983779e-09;
      }
      pg_current ("VGND") {
        value : -9.074153e-09;
      }
      pg_current ("VNB") {
        value : -8.725728e-11;
      }
    }
    leakage_current () {
      when : "!CLK&GATE";
      pg_current ("VPWR") {
        value : 3.077105e-10;
      }
      pg_current ("VPB") {
        value : 9.817022e-09;
      }
      pg_current ("VGND") {
        value : -1.007465e-08;
      }
      pg_current ("VNB") {
        value : -5.012212e-11;
      }
    }
    leakage_current () {
      when : "CLK&!GATE&!GCLK";
      pg_current ("VPWR") {
        value : 2.683834e-10;
      }
      pg_current ("VPB") {
        value : 8.983932e-09;
      }
      pg_current ("VGND") {
        value : -9.179911e-09;
      }
      pg_current ("VNB") {
        value : -7.208491e-11;
      }
    }
    leakage_current () {
      when : "CLK&!GATE&GCLK";
      pg_current ("VPWR") {
        value : 6.754215e-10;
      }
      pg_current ("VPB") {
        value : 6.821169e-09;
      }
      pg_current ("VGND") {
        value : -7.436194e-09;
      }
      pg_current ("VNB") {
        value : -6.044062e-11;
      }
    }
    leakage_current () {
      when : "CLK&GATE&!GCLK";
      pg_current ("VPWR") {
        value : 2.956003e-10;
      }
      pg_current ("VPB") {
        value : 8.98373e-09;
      }
      pg_current ("VGND") {
        value : -9.219069e-09;
      }
      pg_current ("VNB") {
        value : -6.014577e-11;
      }
    }
    leakage_current () {
      when : "CLK&GATE&GCLK";
      pg_current ("VPWR") {
        value : 6.731829e-10;
      }
      pg_current ("VPB") {
        value : 6.822806e-09;
      }
      pg_current ("VGND") {
        value : -7.435882e-09;
      }
      pg_current ("VNB") {
        value : -6.044062e-11;
      }
    }
    pin ("CLK") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.003124044;
      rise_capacitance : 0.003124044;
      fall_capacitance : 0.00271686;
      clock : true;
      clock_gate_clock_pin : true;
    }
    pin ("GATE") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.001183474;
      rise_capacitance : 0.001183474;
      fall_capacitance : 0.001042959;
      clock_gate_enable_pin : true;
    }
    pin ("GCLK") {
      direction : output;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      function : "CLK&IQ";
      clock_gate_out_pin : true;
    }
  }
}
