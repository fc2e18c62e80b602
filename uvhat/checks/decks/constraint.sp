* $title
* ----------------------------------------------------------------------------
* constraint.sp : batch deck of one independent constraint check
* ----------------------------------------------------------------------------
.lib "$models" $process

$netlist

* supplies
vvpwr vpwr 0 $vdd
vvpb  vpb  0 $vdd
vvgnd vgnd 0 0
vvnb  vnb  0 0

* inputs
$sources

* load
c_$output $output 0 $load

xdut $ports $cell
$nodeset
.options $options

.control
option temp=$temp
save v($related) v($data) v($output)

$runs
.endc
.end
