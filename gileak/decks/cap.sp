* gileak pin capacitance: $cell, one instance per pin, state and edge, internal nets set from the write
.lib "$models" $section
.include "$netlist"
$options
.temp $temperature

$body

$nodesets
.end
