# Rising-edge flip-flop with active-low asynchronous set.
cell = "sky130_fd_sc_hd__dfstp_1"
inputs = ["CLK", "D", "SET_B"]

[outputs]
Q = "IQ"

[ff]
clocked_on = "CLK"
next_state = "D"
preset = "!SET_B"

# slave loop node that SET_B pulls high, buffered by two inverters to Q
[storage]
net = "a_1032_413#"
inverted = false
