# Yosys mapping of the designs gileak.reads writes from the cell descriptions, onto one Liberty file
#   LIBERTY=... DESIGNS=<Verilog files, one a line> PASSES=<clockgate, dfflibmap, in order>
#   DONT_USE=<cells clockgate must not pick> STAT_JSON=... yosys -c yosys/map_libs.tcl

# Commands go through the yosys prefix: Yosys' proc would otherwise clash with Tcl's proc.
set liberty $::env(LIBERTY)
set designs [split [string trim $::env(DESIGNS)] "\n"]
set passes [string trim $::env(PASSES)]
set dont_use {}
foreach cell [string trim $::env(DONT_USE)] {
  lappend dont_use -dont_use $cell
}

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
foreach pass $passes {
  switch -- $pass {
    clockgate {
      yosys clockgate -liberty $liberty {*}$dont_use
    }
    dfflibmap {
      yosys dfflibmap -liberty $liberty
    }
    default {
      error "unknown mapping pass $pass"
    }
  }
}
yosys opt_clean

# report
yosys stat -liberty $liberty
yosys tee -q -o $::env(STAT_JSON) stat -json -liberty $liberty
