# Yosys mapping of small designs onto one Liberty file
#   LIBERTY=... DESIGNS=<Verilog files, one a line> STAT_JSON=... yosys -c yosys/map_libs.tcl

# Commands go through the yosys prefix: Yosys' proc would otherwise clash with Tcl's proc.
set liberty $::env(LIBERTY)
set designs [split [string trim $::env(DESIGNS)] "\n"]

# read
yosys read_liberty -lib $liberty
foreach design $designs {
  yosys read_verilog $design
}
yosys hierarchy -check

# fine-grained cells
yosys proc
yosys opt
yosys techmap
yosys opt

# map
yosys dfflibmap -liberty $liberty
yosys opt_clean

# report
yosys stat -liberty $liberty
yosys tee -q -o $::env(STAT_JSON) stat -json -liberty $liberty
