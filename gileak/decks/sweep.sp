* gileak device sweep: $model, one instance a geometry, each terminal through its own 0 V source
.lib "$models" $section
$options
.temp $temperature
* W and L are in um under this scale, which the kit's models set as well
.option scale=1.0u

vgs g 0 $gate
vds d 0 $drain
vbs b 0 $bulk

$body

$saves
.end
