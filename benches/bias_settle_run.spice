* from rest at the amplitude that benches/pce_search.spice found: vstore and v1 at the first
* starts of that search, the stage-0 gates at v1, where the pull-ups park them without a carrier,
* and the start kick's plates, window and recharge node and rfon at vstore, where they rest.
* the deck supplies biasavg, the gates' mean through a filter of a few ns, so that the stop
* condition does not trip on the carrier. the run stops once biasavg is within 10 mv of the
* equilibrium and ends at 11 us otherwise, when 11 us is printed as a lower bound, past the
* 10 us goal. the figure is a time, so the record steps at 20 ps
.control
if $done eq 1
  let band = bias_late + 10m
  set band = "$&band"
  set equilibrium = "$&bias_late"
  alterparam vinit = $first_vstore
  alterparam v1init = $first_v1
  alterparam vgate = $first_v1
  alterparam vkick = $first_vstore
  reset
  save v(biasavg)
  stop when v(biasavg) < $band
  tran 20p 11u 0 20p
  let last = length(time) - 1
  let settle = time[last]*1e6
  let level = v(biasavg)[last]
  echo "bias_equilibrium_v = $equilibrium"
  echo "bias_rest_v = $first_v1"
  if level lt $band
    echo "settle_us = $&settle"
  else
    echo "bias_settle: the gates are at $&level v after 11 us, not within 10 mv of $equilibrium v"
    echo "settle_us = 11"
  end
  rusage totalcputime
end
.endc
