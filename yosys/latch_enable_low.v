// Latch, transparent while enable_n is low
module latch_enable_low (
  input enable_n,
  input data,
  output reg q
);
  always @*
    if (!enable_n)
      q = data;
endmodule
