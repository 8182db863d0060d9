# The second input is a number and the third repeats the first.
cell = "sky130_fd_sc_hd__dlxtn_1"
inputs = ["D", 1, "D"]

[outputs]
Q = "IQ"

[latch]
enable = "!D"
data_in = "D"

[storage]
net = "a_560_47#"
inverted = false
