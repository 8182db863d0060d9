* gileak sigma: $count instances of $model, section $section, each drain through its own 0 V source
.lib "$models" $section
* every instance draws its mismatch when the deck is parsed, so the seed must be set here
.option seed=$seed
$options
.temp $temperature
* W and L are in um under this scale, which the kit's models set as well
.option scale=1.0u

vgs g 0 $gate
vds d 0 $drain

$card

$body

$saves
.end
