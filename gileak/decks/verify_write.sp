* gileak verify write: $cell, one instance per state, each state written from its opposite
.lib "$models" $section
.include "$netlist"
$options
.temp $temperature

$body

.control
set filetype=ascii
tran $step $stop $start $max_step uic
write $raw
.endc
.end
