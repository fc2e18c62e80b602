* $title
* ----------------------------------------------------------------------------
* cell.sp : testbench circuit, one cell with driven inputs and loads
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

* loads
$loads

xdut $ports $cell

.options $options
.end
