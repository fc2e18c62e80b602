* offset run $run
* ----------------------------------------------------------------------------
* constraint_run.sp : one offset of the constraint check
* ----------------------------------------------------------------------------
alter @v_$related[pwl] = [ $related_pwl ]
alter @v_$data[pwl] = [ $data_pwl ]
tran $step $stop 0 $max_step

* crossings from the active edge
meas tran skew   trig v($related) val=$half $related_edge=1 td=$watch targ v($data)   val=$half $data_edge=1   td=$watch
meas tran edge_q trig v($related) val=$half $related_edge=1 td=$watch targ v($output) val=$half $output_edge=1 td=$watch
meas tran data_q trig v($data)    val=$half $data_edge=1    td=$watch targ v($output) val=$half $output_edge=1 td=$watch
meas tran settle when v($output)=$settled $output_edge=1 td=$watch

* output levels
meas tran late_high max  v($output) from=$$&settle to=$end
meas tran late_low  min  v($output) from=$$&settle to=$end
meas tran high      max  v($output) from=$watch to=$end
meas tran low       min  v($output) from=$watch to=$end
meas tran start     find v($output) at=$watch
meas tran final     find v($output) at=$end

* results
echo "result $run skew $$&skew"
echo "result $run edge_q $$&edge_q"
echo "result $run data_q $$&data_q"
echo "result $run settle $$&settle"
echo "result $run late_high $$&late_high"
echo "result $run late_low $$&late_low"
echo "result $run high $$&high"
echo "result $run low $$&low"
echo "result $run start $$&start"
echo "result $run final $$&final"
${opposite}${written}${pulse}destroy all
