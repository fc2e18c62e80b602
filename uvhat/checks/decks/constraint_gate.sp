* clock-gate pulse of run $run
* ----------------------------------------------------------------------------
* constraint_gate.sp : clock return edge and output pulse of one run
* ----------------------------------------------------------------------------
meas tran clock_fall when v($related)=$half fall=1 td=$watch
meas tran top        when v($output)=$top rise=1 td=$watch
meas tran pulse_low  min  v($output) from=$$&top to=$$&clock_fall
meas tran out_fall   when v($output)=$half fall=1 td=$$&clock_fall

echo "result $run clock_fall $$&clock_fall"
echo "result $run top $$&top"
echo "result $run pulse_low $$&pulse_low"
echo "result $run out_fall $$&out_fall"
