# Rising-edge flip-flop with active-low asynchronous reset and set; set wins while both are low.
cell = "sky130_fd_sc_hd__dfbbp_1"
inputs = ["CLK", "D", "RESET_B", "SET_B"]

[outputs]
Q = "IQ"
Q_N = "IQ_N"

[ff]
clocked_on = "CLK"
next_state = "D"
clear = "!RESET_B"
preset = "!SET_B"
dominant = "preset"

# slave loop node that drives both output stages
[storage]
net = "a_1429_21#"
inverted = false
