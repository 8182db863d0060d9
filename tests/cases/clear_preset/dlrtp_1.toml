# Latch, transparent while GATE is high, with active-low asynchronous reset.
cell = "sky130_fd_sc_hd__dlrtp_1"
inputs = ["D", "GATE", "RESET_B"]

[outputs]
Q = "IQ"

[latch]
enable = "GATE"
data_in = "D"
clear = "!RESET_B"

# NAND of the latch node and RESET_B that drives the output inverter. The latch node itself
# follows D through the open pass gates while RESET_B holds Q low, so it cannot serve.
[storage]
net = "a_711_21#"
inverted = true
