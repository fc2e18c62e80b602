* width run $run
* ----------------------------------------------------------------------------
* constraint_width.sp : one pulse width of the pulse-width check
* ----------------------------------------------------------------------------
alter @v_$pin[pwl] = [ $pin_pwl ]
alter @v_$data[pwl] = [ $data_pwl ]
tran $step $stop 0 $max_step

* crossings from both pulse edges
meas tran width   trig v($pin) val=$half $lead_edge=1  td=$watch targ v($pin)    val=$half $trail_edge=1  td=$watch
meas tran lead_q  trig v($pin) val=$half $lead_edge=1  td=$watch targ v($output) val=$half $output_edge=1 td=$watch
meas tran trail_q trig v($pin) val=$half $trail_edge=1 td=$watch targ v($output) val=$half $output_edge=1 td=$watch
meas tran settle  when v($output)=$settled $output_edge=1 td=$watch

* output levels
meas tran late_high max  v($output) from=$$&settle to=$end
meas tran late_low  min  v($output) from=$$&settle to=$end
meas tran start     find v($output) at=$watch
meas tran final     find v($output) at=$end

* results
echo "result $run width $$&width"
echo "result $run lead_q $$&lead_q"
echo "result $run trail_q $$&trail_q"
echo "result $run settle $$&settle"
echo "result $run late_high $$&late_high"
echo "result $run late_low $$&late_low"
echo "result $run start $$&start"
echo "result $run final $$&final"
destroy all
