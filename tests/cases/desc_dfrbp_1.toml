# Rising-edge flip-flop with active-low asynchronous reset and both output polarities.
cell = "sky130_fd_sc_hd__dfrbp_1"
inputs = ["CLK", "D", "RESET_B"]

[outputs]
Q = "IQ"
Q_N = "IQ_N"

[ff]
clocked_on = "CLK"
next_state = "D"
clear = "!RESET_B"

# slave loop node that drives the Q inverter and, through a second inverter, Q_N
[storage]
net = "a_1283_21#"
inverted = true
