* $title
* ----------------------------------------------------------------------------
* temperature.sp : batch deck of one held state at temperature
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

.options $options
.temp $temp

.control
save i(vvpwr) v($output)
tran $step $stop 0 $max_step

meas tran current avg  i(vvpwr) from=$window to=$stop
meas tran held    find v($output) at=$window

echo "result current $$&current"
echo "result held $$&held"
.endc
.end
