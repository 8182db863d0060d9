// Scan flip-flop, instantiated: no Yosys pass maps onto a scan cell
module flop_scan (
  input clock,
  input scan_enable,
  input scan_data,
  input data,
  output q
);
  sky130_fd_sc_hd__sdfxtp_2 flop (
    .CLK(clock),
    .D(data),
    .SCD(scan_data),
    .SCE(scan_enable),
    .Q(q)
  );
endmodule
