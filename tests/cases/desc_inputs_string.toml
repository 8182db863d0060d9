# inputs is one string, not a list.
cell = "sky130_fd_sc_hd__dlxtn_1"
inputs = "CLK"

[outputs]
Q = "IQ"

[latch]
enable = "!GATE_N"
data_in = "D"

[storage]
net = "a_560_47#"
inverted = false
