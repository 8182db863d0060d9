# SCE is no port of dfrtp_1.
cell = "sky130_fd_sc_hd__dfrtp_1"
inputs = ["CLK", "D", "RESET_B", "SCE"]

[outputs]
Q = "IQ"

[ff]
clocked_on = "CLK"
next_state = "D"
clear = "!RESET_B"

[storage]
net = "a_1283_21#"
inverted = true
