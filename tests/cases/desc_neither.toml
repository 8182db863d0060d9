# Neither an ff nor a latch group.
cell = "sky130_fd_sc_hd__dfrtp_1"
inputs = ["CLK", "D", "RESET_B"]

[outputs]
Q = "IQ"

[storage]
net = "a_1283_21#"
inverted = true
