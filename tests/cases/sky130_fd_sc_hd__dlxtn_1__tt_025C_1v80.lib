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
      when : "!D&!GATE_N";
      related_pg_pin : "VPWR";
      value : 0.009914586;
    }
    leakage_power () {
      when : "!D&GATE_N&!Q";
      related_pg_pin : "VPWR";
      value : 0.009953497;
    }
    leakage_power () {
      when : "!D&GATE_N&Q";
      related_pg_pin : "VPWR";
      value : 0.005875586;
    }
    leakage_power () {
      when : "D&!GATE_N";
      related_pg_pin : "VPWR";
      value : 0.008354145;
    }
    leakage_power () {
      when : "D&GATE_N&!Q";
      related_pg_pin : "VPWR";
      value : 0.01248174;
    }
    leakage_power () {
      when : "D&GATE_N&Q";
      related_pg_pin : "VPWR";
      value : 0.008353775;
    }
    leakage_current () {
      when : "!D&!GATE_N";
      pg_current ("VPWR") {
        value : 2.184529e-10;
      }
      pg_current ("VPB") {
        value : 5.289651e-09;
      }
      pg_current ("VGND") {
        value : -5.478167e-09;
      }
      pg_current ("VNB") {
        value : -3.013058e-11;
      }
    }
    leakage_current () {
      when : "!D&GATE_N&!Q";
      pg_current ("VPWR") {
        value : 2.160407e-10;
      }
      pg_current ("VPB") {
        value : 5.31368e-09;
      }
      pg_current ("VGND") {
        value : -5.499996e-09;
      }
      pg_current ("VNB") {
        value : -3.013058e-11;
      }
    }
    leakage_current () {
      when : "!D&GATE_N&Q";
      pg_current ("VPWR") {
        value : 3.17516e-10;
      }
      pg_current ("VPB") {
        value : 2.946698e-09;
      }
      pg_current ("VGND") {
        value : -3.194656e-09;
      }
      pg_current ("VNB") {
        value : -7.016935e-11;
      }
    }
    leakage_current () {
      when : "D&!GATE_N";
      pg_current ("VPWR") {
        value : 2.560122e-10;
      }
      pg_current ("VPB") {
        value : 4.38518e-09;
      }
      pg_current ("VGND") {
        value : -4.569459e-09;
      }
      pg_current ("VNB") {
        value : -7.208492e-11;
      }
    }
    leakage_current () {
      when : "D&GATE_N&!Q";
      pg_current ("VPWR") {
        value : 1.839822e-10;
      }
      pg_current ("VPB") {
        value : 6.750316e-09;
      }
      pg_current ("VGND") {
        value : -6.91427e-09;
      }
      pg_current ("VNB") {
        value : -2.0107e-11;
      }
    }
    leakage_current () {
      when : "D&GATE_N&Q";
      pg_current ("VPWR") {
        value : 2.560079e-10;
      }
      pg_current ("VPB") {
        value : 4.384978e-09;
      }
      pg_current ("VGND") {
        value : -4.569459e-09;
      }
      pg_current ("VNB") {
        value : -7.208491e-11;
      }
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
