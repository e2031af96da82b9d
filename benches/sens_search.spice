* rising trip on the tester's ramp, then the lowest available power at which the storage held
* at that trip takes no net current, with the stage-0 bias at its equilibrium at each power
*
* the deck supplies the nodes vstore, pg, half (vstore/2), v1, bias (the mean of the two
* stage-0 gates) and kick (the mean of the two start-kick plates), the tester source vforce with
* the ramp of benches/trip_ramp.spice, the emf amplitude parameter amp (zero for the ramp), an .ic
* of v1, both gates and both plates from the parameters v1init, vgate and vkick. it prints
* sens_dbm, trip_v, net_current_ua, bias_v and the drifts, or a line that says why there is none

* the stage-0 gates settle where a few na of net current balance against about 0.5 ma of coupler
* current, so at the default reltol of 1e-3 their equilibrium moves by tenths of a volt with the
* time step. at 1e-5 the 10 ps and 5 ps steps agree, at about the same cost per run
.option reltol=1e-5

.control
set tstep = 10p
set tstop = 600n
let from = 600n - 20/900e6
set from = "$&from"
let early_to = 450n + 20/900e6
set early_to = "$&early_to"
let span = from - 450n
set span = "$&span"

* rising trip on the ramp without rf, read where pg crosses vstore/2 as the trip testbench does
tran 20n 200u 0 20n
let trip_v = 0
meas tran trip_v find v(vstore) when v(pg)=v(half) rise=1 from=10u
if trip_v lt 0.5
  echo "sens: no rising trip on the ramp"
  quit 1
end
set trip = "$&trip_v"
let v1_start = trip_v/2
set v1_end = "$&v1_start"

* the plates restart where the last run left them. from 0 v their clamps pumped them up by
* about 3 mv/us at tt with the storage held at the trip, and they dragged the gates with them
set kick_end = 0

* search on the available power in db for zero net current into the held storage. at each
* power the stage-0 bias is first searched as in benches/pce_search.spice, in volts, because
* with the storage held its equilibrium does not follow the swing; a power step is taken only
* from a run whose bias is found, by secant and illinois steps on the net current with a first
* slope of 1 ua per db and at most 2 db a step. the bias then restarts where it ended
set power = -12
set have_last = 0
set last_power = 0
set last_current = 0
set have_low = 0
set have_high = 0
set low_power = 0
set high_power = 0
set low_current = 0
set high_current = 0
set side = 0
let first = -trip_v/2
set gate_v = "$&first"
set last_v = 0
set last_drift = 0
set have_deep = 0
set have_shallow = 0
set deep_v = 0
set shallow_v = 0
set deep_drift = 0
set shallow_drift = 0
set deep_true = 0
set shallow_true = 0
set bias_side = 0
set bias_runs = 0
set bound = 0
set count = 0
set done = 0
while $count lt 8
  let amp_v = sqrt(8*50*1e-3*10^($power/10))
  set amp_v = "$&amp_v"
  alterparam amp = $amp_v
  alterparam vgate = $gate_v
  alterparam v1init = $v1_end
  alterparam vkick = $kick_end
  reset
  alter @vforce[pwl] = [ 0 $trip 1 $trip ]
  tran $tstep $tstop 0 $tstep
  meas tran net_current avg i(vforce) from=$from to=$tstop
  meas tran bias_late avg v(bias) from=$from to=$tstop
  meas tran bias_early avg v(bias) from=450n to=$early_to
  meas tran v1_late avg v(v1) from=$from to=$tstop
  meas tran v1_early avg v(v1) from=450n to=$early_to
  meas tran kick_late avg v(kick) from=$from to=$tstop
  meas tran kick_early avg v(kick) from=450n to=$early_to
  let current = 1e6*net_current
  set current = "$&current"
  let drift = 1e-3*(bias_late - bias_early)/$span
  set drift = "$&drift"
  set v1_end = "$&v1_late"
  set kick_end = "$&kick_late"
  set bias_end = "$&bias_late"
  echo "sens step $count power $power dbm gate start $gate_v bias $bias_end drift $drift mv/us net $current ua"

  * bias found: drift within 4 mv/us, or the line through this run and the last one at this
  * power that drifted the other way crosses zero within 3 mv of this start. with the storage
  * held at the trip the drift read from one start scatters by several mv/us, about 2 mv/us
  * per mv of start, and the net current moves by only about 0.1 ua per mv of bias (tt)
  set found = 0
  if abs($drift) lt 4
    set found = 1
  end
  if $drift gt 0
    let other = $have_shallow
    let other_v = $shallow_v
    let other_drift = $shallow_true
  else
    let other = $have_deep
    let other_v = $deep_v
    let other_drift = $deep_true
  end
  if other eq 1
    let correction = abs($drift*(other_v - $gate_v)/(other_drift - $drift))
    if correction lt 3m
      set found = 1
    end
  end

  if $found eq 1
    * power: the net current into the storage rises with it
    if $current lt 0
      if $side eq -1
        let half = $high_current/2
        set high_current = "$&half"
      end
      set low_power = $power
      set low_current = $current
      set have_low = 1
      set side = -1
    else
      if $side eq 1
        let half = $low_current/2
        set low_current = "$&half"
      end
      set high_power = $power
      set high_current = $current
      set have_high = 1
      set side = 1
    end
    * a net current that stays negative and falls as the power rises, with no positive current
    * seen yet, has no zero above: the higher power is printed as a lower bound
    if $have_high eq 0
      if $have_last eq 1
        let rising = ($current - $last_current)*($power - $last_power)
        if $current lt 0
          if $last_current lt 0
            if rising le 0
              set bound = 1
              break
            end
          end
        end
      end
    end
    let bracketed = $have_low * $have_high
    let measured = bracketed + $have_last
    if bracketed eq 1
      let next = $low_power - $low_current*($high_power - $low_power)/($high_current - $low_current)
    else
      let slope = 1
      if $have_last eq 1
        let secant = ($current - $last_current)/($power - $last_power)
        if secant gt 0
          let slope = secant
        end
      end
      let step = -$current/slope
      if step gt 2
        let step = 2
      end
      if step lt -2
        let step = -2
      end
      let next = $power + step
    end

    * found where the step to the zero of the current, from a measured slope, is below 0.02 db
    let power_step = abs(next - $power)
    if power_step lt 0.02
      if measured gt 0
        set done = 1
        break
      end
    end
    set last_power = $power
    set last_current = $current
    set have_last = 1
    set power = "$&next"
    set gate_v = $bias_end
    set have_deep = 0
    set have_shallow = 0
    set bias_side = 0
    set bias_runs = 0
  else
    * bias, in volts at this power
    if $drift gt 0
      if $bias_side eq 1
        let half = $shallow_drift/2
        set shallow_drift = "$&half"
      end
      set deep_v = $gate_v
      set deep_drift = $drift
      set deep_true = $drift
      set have_deep = 1
      set bias_side = 1
    else
      if $bias_side eq -1
        let half = $deep_drift/2
        set deep_drift = "$&half"
      end
      set shallow_v = $gate_v
      set shallow_drift = $drift
      set shallow_true = $drift
      set have_shallow = 1
      set bias_side = -1
    end
    let bracketed = $have_deep * $have_shallow
    if bracketed eq 1
      let next_v = $deep_v - $deep_drift*($shallow_v - $deep_v)/($shallow_drift - $deep_drift)
    else
      let slope = -100
      let grow = 0
      if $bias_runs gt 0
        let secant = ($drift - $last_drift)/($gate_v - $last_v)
        if secant lt 0
          let slope = secant
        else
          let grow = 1.5*abs($gate_v - $last_v)
        end
      end
      let step = -$drift/slope
      if abs(step) lt grow
        let step = grow*step/abs(step)
      end
      if step gt 0.15
        let step = 0.15
      end
      if step lt -0.15
        let step = -0.15
      end
      let next_v = $gate_v + step
    end
    set last_v = $gate_v
    set last_drift = $drift
    set gate_v = "$&next_v"
    let bias_runs = $bias_runs + 1
    set bias_runs = "$&bias_runs"
  end
  let count = $count + 1
  set count = "$&count"
end

if $done eq 1
  let steps = $count + 1
  let v1_drift = 1e-3*(v1_late - v1_early)/$span
  let kick_drift = 1e-3*(kick_late - kick_early)/$span
  echo "sens_dbm = $power"
  echo "trip_v = $trip"
  echo "net_current_ua = $current"
  echo "search_steps = $&steps"
  echo "bias_v = $&bias_late"
  echo "bias_drift_mv_per_us = $drift"
  echo "v1_drift_mv_per_us = $&v1_drift"
  echo "kick_drift_mv_per_us = $&kick_drift"
else
  if $bound eq 1
    set higher = $power
    if $last_power gt $power
      set higher = $last_power
    end
    echo "sens: the net current falls from $last_current to $current ua from $last_power to $power dbm, both with the bias at its equilibrium; the sensitivity lies above $higher dbm"
    echo "sens_dbm = $higher"
    echo "trip_v = $trip"
    echo "net_current_ua = $current"
    echo "bias_v = $bias_end"
  else
    echo "sens: no power found with zero net current and the bias at its equilibrium in 8 runs"
  end
end
rusage totalcputime
.endc
