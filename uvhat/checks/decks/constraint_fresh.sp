* opposite value of run $run
* ----------------------------------------------------------------------------
* constraint_fresh.sp : flop output after the first clock edge of one run
* ----------------------------------------------------------------------------
meas tran opposite find v($output) at=$opposite

echo "result $run opposite $$&opposite"
