// Rising-edge flip-flop with active-low asynchronous reset
module flop_reset_low (
  input clock,
  input reset_n,
  input data,
  output reg q
);
  always @(posedge clock or negedge reset_n)
    if (!reset_n)
      q <= 1'b0;
    else
      q <= data;
endmodule
