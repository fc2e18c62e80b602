* stored value of run $run
* ----------------------------------------------------------------------------
* constraint_written.sp : output before the latch opens in a written history
* ----------------------------------------------------------------------------
meas tran stored find v($output) at=$stored

echo "result $run stored $$&stored"
