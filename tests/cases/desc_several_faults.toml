# Four faults: an unknown table, a misspelled key, a garbled function and a string for a boolean.
cell = "sky130_fd_sc_hd__dfrtp_1"
inputs = ["CLK", "D", "RESET_B"]

[outputs]
Q = "IQ"

[ff]
clocked_on = "CLK"
next_state = "D |"
claer = "!RESET_B"

[flop]
kind = "rising"

[storage]
net = "a_1283_21#"
inverted = "true"
