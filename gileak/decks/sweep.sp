* gileak device sweep: $model, one instance a geometry, each terminal through its own 0 V source
.lib "$models" $section
$options
.temp $temperature
* W and L are in um under this scale, which the kit's models set as well
.option scale=1.0u

* The body is ground and the other terminals stack on the source. With rbodymod = 1 the bulk current
* flows through 50 ohm body resistors, and a body held at -Vsb left it resolved only to eps Vsb / 50 ohm
* (5e-17 A at 1.8 V), in steps that moved with the matrix order.
vsb s 0 $source
vgs g s $gate
vds d s $drain

$body

$saves
.end
