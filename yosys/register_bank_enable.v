// Four rising-edge flip-flops sharing one enable, the case clock gating serves
module register_bank_enable (
  input clock,
  input enable,
  input [3:0] data,
  output reg [3:0] q
);
  always @(posedge clock)
    if (enable)
      q <= data;
endmodule
