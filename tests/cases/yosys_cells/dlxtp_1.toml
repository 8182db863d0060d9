# Latch, transparent while GATE is high.
cell = "sky130_fd_sc_hd__dlxtp_1"
inputs = ["D", "GATE"]

[outputs]
Q = "IQ"

[latch]
enable = "GATE"
data_in = "D"

# latch node behind the clocked inverter, buffered by two inverters to Q
[storage]
net = "a_560_47#"
inverted = false
