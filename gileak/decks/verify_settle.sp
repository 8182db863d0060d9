* gileak verify settle: $cell, inputs at DC, held nets set from the write, one op a temperature
.lib "$models" $section
.include "$netlist"
$options
.temp $temperature

$body

$nodesets

.control
set filetype=ascii
$analyses
.endc
.end
