# RESET_B is left out, so it would float in the deck.
cell = "sky130_fd_sc_hd__dfrtp_1"
inputs = ["CLK", "D"]

[outputs]
Q = "IQ"

[ff]
clocked_on = "CLK"
next_state = "D"

[storage]
net = "a_1283_21#"
inverted = true
