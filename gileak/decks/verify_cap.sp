* gileak verify capacitance: $cell at $corner, inputs at each state, held nets set from the settled state, one edge an instance
.lib "$models" $section
.include "$netlist"
$options
.temp $temperature

$body

$nodesets

$saves

.control
set filetype=ascii
tran $step $stop 0 $max_step
write $raw
.endc
.end
