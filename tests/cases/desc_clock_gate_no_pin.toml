# The clock gate enable EN and output ECLK are no pins of the cell.
cell = "sky130_fd_sc_hd__dlclkp_4"
inputs = ["CLK", "GATE"]

[outputs]
GCLK = "CLK&IQ"

[latch]
enable = "!CLK"
data_in = "GATE"

[clock_gate]
integrated = "latch_posedge"
clock = "CLK"
enable = "EN"
out = "ECLK"

[storage]
net = "a_627_153#"
inverted = false
