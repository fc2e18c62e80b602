* transient.sp : controls of one transient run in a loaded session
alter vvpwr = $vdd
alter vvpb = $vdd
$alters
tran $step $stop 0 $max_step
