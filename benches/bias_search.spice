* stage-0 bias search at a fixed emf amplitude, for runs that set their own amplitude
*
* the deck is an efficiency testbench's body (benches/pce.sp, benches/pce_rectifier.sp) without
* its .include of benches/pce_search.spice, with amp as the amplitude to keep. it defines the
* nodes rfp, rfn, vstore, v1, bias (the mean of the two stage-0 gates) and kick (the mean of the
* two start-kick plates), the probes vinp and vinn, the sources stop and tstep (record and time
* step, s; stop at least 575 ns), the parameters amp, pin_dbm and rload, and an .ic of vstore, v1,
* both gates and both plates from the parameters vinit, v1init, vgate and vkick
* (benches/pce_start.spice).
*
* each run restarts vstore and v1 where the last one ended, and runs after the first stop at
* 600 ns when stop is longer. each run moves the gates' start, until
* the gates drift by less than 0.1 mv/us from 450 ns to the end of the record, or the line
* through this run and the last one that drifted the other way crosses zero within 1 mv of this
* run's start. from that run's last 20 carrier cycles it prints, once:
*   result pdel          delivered power, w
*   result vrect         mean vstore, v
*   result bias          mean of the two gates, v
*   result bias_drift    their drift, mv/us
*   result vstore_drift  drift of vstore, mv/us
*   result v1_drift      drift of v1, mv/us
* and the name = value lines search_steps, bias_v, bias_start_v, bias_drift_mv_per_us,
* vstore_drift_mv_per_us, v1_drift_mv_per_us and kick_drift_mv_per_us. that run stays the current plot, with its
* window in the variables from and tstop, for a later .control block. without convergence in
* 14 runs it prints a line that says so and no result; either way it ends with rusage
* totalcputime. a record too short for the drift windows stops ngspice with exit code 1

.control
set fixed_amplitude
.endc
.include benches/pce_search.spice
