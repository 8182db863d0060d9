* gileak state write: $cell, one instance per state
.lib "$models" $section
.include "$netlist"
$options
.temp $temperature

$body
.end
