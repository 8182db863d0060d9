* gileak state settle: $cell, inputs held, internal nets set from the write
.lib "$models" $section
.include "$netlist"
$options
.temp $temperature

$body

$nodesets

$saves
.end
