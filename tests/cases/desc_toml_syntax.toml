# The ff table header is not closed.
cell = "sky130_fd_sc_hd__dfrtp_1"
inputs = ["CLK", "D", "RESET_B"]

[outputs]
Q = "IQ"

[ff
clocked_on = "CLK"
next_state = "D"
