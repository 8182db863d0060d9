# The ff group lacks clocked_on.
cell = "sky130_fd_sc_hd__dfrtp_1"
inputs = ["CLK", "D", "RESET_B"]

[outputs]
Q = "IQ"

[ff]
next_state = "D"
clear = "!RESET_B"

[storage]
net = "a_1283_21#"
inverted = true
