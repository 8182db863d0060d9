# Q shows IQ while D is low and IQ_N while D is high, so no storage net can follow it.
cell = "sky130_fd_sc_hd__dfrtp_1"
inputs = ["CLK", "D", "RESET_B"]

[outputs]
Q = "IQ^D"

[ff]
clocked_on = "CLK"
next_state = "D"
clear = "!RESET_B"

[storage]
net = "a_1283_21#"
inverted = true
