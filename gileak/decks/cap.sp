* gileak pin capacitance: $cell, one instance per pin, state and edge
.lib "$models" $section
.include "$netlist"
$options
.temp $temperature

$body
.end
