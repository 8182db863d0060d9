// Rising-edge flip-flop that keeps its value while enable is low
module flop_enable (
  input clock,
  input enable,
  input data,
  output reg q
);
  always @(posedge clock)
    if (enable)
      q <= data;
endmodule
