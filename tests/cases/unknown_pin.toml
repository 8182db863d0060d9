# next_state names DATA, which is not among the inputs.
cell = "sky130_fd_sc_hd__dfrtp_1"
inputs = ["CLK", "D", "RESET_B"]

[outputs]
Q = "IQ"

[ff]
clocked_on = "CLK"
next_state = "DATA"
clear = "!RESET_B"

[storage]
net = "a_1283_21#"
inverted = true
