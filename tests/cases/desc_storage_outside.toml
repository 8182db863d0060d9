# The storage net is not in the dfrtp_1 subcircuit.
cell = "sky130_fd_sc_hd__dfrtp_1"
inputs = ["CLK", "D", "RESET_B"]

[outputs]
Q = "IQ"

[ff]
clocked_on = "CLK"
next_state = "D"
clear = "!RESET_B"

[storage]
net = "a_1283_47#"
inverted = true
