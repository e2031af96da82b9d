* delivered-power and stage-0 bias search shared by the efficiency testbenches
*
* the deck supplies the nodes rfp, rfn, vstore, v1, bias (the mean of the two stage-0 gates) and
* kick (the mean of the two start-kick plates), vsgrep (the source-gate voltage of a replica of
* stage 1's PMOS at 1 ua), the probes vinp and vinn, the sources stop and tstep, the parameters
* amp, pin_dbm and rload, and an .ic of vstore, v1, both gates and both plates from vinit,
* v1init, vgate and vkick (benches/pce_start.spice).
* each transient takes one step of the emf amplitude towards pin_dbm delivered and one of the
* gates' start towards the level where their drift changes sign, and restarts vstore and v1
* where the last one ended. the first run that meets both is the figure, and writes pce.dat.
* with fixed_amplitude set, amp is kept (benches/bias_search.spice, which has the outputs), and
* with coarse_bias set, the drift is taken within 0.2 mv/us instead of 0.1 (model/bench.tcl)

vtarget target 0 {pin_dbm}
* above 50 kohm the figure is vrect, with a margin of tenths of a volt, and the drift there
* scatters by about 1.5 mv/us from one start, so 1 mv/us serves and saves runs
vdrifttol drifttol 0 {rload > 50000 ? 1 : 0.1}
vamplitude amplitude 0 {amp}
vgatestart gatestart 0 {vgate}
vstorestart storestart 0 {vinit}
vv1start v1start 0 {v1init}

* the stage-0 gates settle where a few na of net current balance against about 0.5 ma of coupler
* current, so at the default reltol of 1e-3 their equilibrium moves by tenths of a volt with the
* time step. at 1e-5 the 10 ps and 5 ps steps agree, at about the same cost per run
.option reltol=1e-5

.control
set wr_singlescale
set wr_vecnames
op
let target = v(target)
set target_dbm = "$&target"
let stop = v(stop)
set tstop = "$&stop"
let tstep = v(tstep)
set tstep = "$&tstep"
let from = stop - 20/900e6
set from = "$&from"
let first_vstore = v(storestart)
set first_vstore = "$&first_vstore"
let first_v1 = v(v1start)
set first_v1 = "$&first_v1"

* drift between two 20-cycle windows, the measuring window and one from 450 ns, after the
* couplers' re-bias that follows every start (about 0.3 mv/us of false drift at 300 ns, tt)
let early_from = 450n
set early_from = "$&early_from"
let early_to = early_from + 20/900e6
set early_to = "$&early_to"
let span = from - early_from
set span = "$&span"
if span lt 100n
  echo "search: the record of $tstop s leaves less than 100 ns between the drift windows"
  quit 1
end

* power search on the emf amplitude in db: secant steps until the target is bracketed, then
* false position inside the bracket, halving the weight of an end that stays (illinois),
* because delivered power can jump where the rectifier turns on. the first slope is 1.4 db
* per db, not 1: the input resistance falls as the amplitude grows. the first amplitude takes
* 0.65 of the available power as delivered, which lands within 0.2 db of the target at -10 dbm
* (0.7 fell 0.14 to 0.41 db short at the three corners)
if $?fixed_amplitude
  let first = 20*log10(v(amplitude))
else
  let first = 20*log10(sqrt(8*50*1e-3*10^($target_dbm/10)/0.65))
end
set amp_db = "$&first"
set last_db = 0
set last_err = 0
set have_low = 0
set have_high = 0
set low_db = 0
set high_db = 0
set low_err = 0
set high_err = 0
set side = 0

* bias search on the gates' start over the amplitude, whose equilibrium follows the swing:
* secant steps on the drift, then false position inside the bracket. the drift is far steeper
* on the deep side than on the shallow one, so an end that stays is weighted by 1 - (new
* drift)/(last drift on the same side), or by half where that is not positive (anderson and
* bjorck). the first slope is a guess of 0.1 mv/us per mv, a secant of the wrong sign keeps the
* guess and grows the step by half, and no step moves the start by more than 0.15 v. the first
* start is vgate moved by 0.8 of the replica's shift from the 0.651 v that it reads at tt: it
* reads 0.861 v at ss_cold and 0.468 v at ff_hot, where the equilibrium lies 0.185 v deeper and
* 0.145 v shallower
let first = (v(gatestart) - 0.8*(v(vsgrep) - 0.651))/10^($amp_db/20)
set gate_x = "$&first"
set last_x = 0
set last_drift = 0
set have_deep = 0
set have_shallow = 0
set deep_x = 0
set shallow_x = 0
set deep_v = 0
set shallow_v = 0
set deep_db = 0
set shallow_db = 0
set deep_true = 0
set shallow_true = 0
set deep_drift = 0
set shallow_drift = 0
set bias_side = 0

* a drift within 0.1 mv/us leaves the gates within about 1 mv of their equilibrium at tt,
* where the efficiency moves by 0.03 points a millivolt (doc/design_notes.rst, Testbenches)
let drift_tolerance = v(drifttol)
if $?coarse_bias
  let drift_tolerance = 0.2
end
set drift_tolerance = "$&drift_tolerance"

set count = 0
set done = 0
while $count lt 14
  let amp_v = 10^($amp_db/20)
  set amp_v = "$&amp_v"
  let gate_v = $gate_x*$amp_v
  set gate_v = "$&gate_v"
  alterparam amp = $amp_v
  alterparam vgate = $gate_v
  if $count gt 0
    alterparam vinit = $vstore_end
    alterparam v1init = $v1_end
  end
  reset
  tran $tstep $tstop 0 $tstep
  let pw = v(rfp)*i(vinp) + v(rfn)*i(vinn)
  meas tran pin_w avg pw from=$from to=$tstop
  meas tran bias_late avg v(bias) from=$from to=$tstop
  meas tran bias_early avg v(bias) from=$early_from to=$early_to
  meas tran vstore_late avg v(vstore) from=$from to=$tstop
  meas tran vstore_early avg v(vstore) from=$early_from to=$early_to
  meas tran v1_late avg v(v1) from=$from to=$tstop
  meas tran v1_early avg v(v1) from=$early_from to=$early_to
  meas tran kick_late avg v(kick) from=$from to=$tstop
  meas tran kick_early avg v(kick) from=$early_from to=$early_to
  let drift = 1e-3*(bias_late - bias_early)/$span
  set drift = "$&drift"
  set vstore_end = "$&vstore_late"
  set v1_end = "$&v1_late"
  if $?fixed_amplitude
    set err = 0
  else
    let err = 10*log10(pin_w/1e-3) - $target_dbm
    set err = "$&err"
  end
  echo "search step $count amp $amp_v gate start $gate_v bias $&bias_late drift $drift mv/us err $err db"
  * the bias is found where the drift is within its tolerance, or where the line through this
  * run and the last one that drifted the other way, at an amplitude within 0.1 db, crosses
  * zero within 1 mv of this start
  set found = 0
  if abs($drift) lt $drift_tolerance
    set found = 1
  end
  if $drift gt 0
    let other = $have_shallow
    let other_v = $shallow_v
    let other_drift = $shallow_true
    let amp_apart = abs($amp_db - $shallow_db)
  else
    let other = $have_deep
    let other_v = $deep_v
    let other_drift = $deep_true
    let amp_apart = abs($amp_db - $deep_db)
  end
  if other eq 1
    let correction = abs($drift*(other_v - $gate_v)/(other_drift - $drift))
    if correction lt 1m
      if amp_apart lt 0.1
        set found = 1
      end
    end
  end
  if abs($err) lt 0.05
    if $found eq 1
      set done = 1
      break
    end
  end

  * amplitude
  if $?fixed_amplitude
    let next = $amp_db
  else
    if $err lt 0
      if $side eq -1
        let half = $high_err/2
        set high_err = "$&half"
      end
      set low_db = $amp_db
      set low_err = $err
      set have_low = 1
      set side = -1
    else
      if $side eq 1
        let half = $low_err/2
        set low_err = "$&half"
      end
      set high_db = $amp_db
      set high_err = $err
      set have_high = 1
      set side = 1
    end
    let bracketed = $have_low * $have_high
    if bracketed eq 1
      let next = $low_db - $low_err*($high_db - $low_db)/($high_err - $low_err)

      * the delivered power moves with the bias too, so an end of the bracket can go stale:
      * where false position no longer moves the amplitude, the bracket is dropped
      if abs(next - $amp_db) lt 0.005
        set have_low = 0
        set have_high = 0
        set side = 0
        let bracketed = 0
      end
    end
    if bracketed eq 0
      let slope = 1.4
      if $count gt 0
        if abs($amp_db - $last_db) gt 0.001
          let slope = ($err - $last_err)/($amp_db - $last_db)
        end
        if slope lt 0.3
          let slope = 0.3
        end
      end
      let step = -$err/slope
      if step gt 3
        let step = 3
      end
      if step lt -3
        let step = -3
      end
      let next = $amp_db + step
    end
  end

  * bias, in volts of start over volts of emf
  if $drift gt 0
    if $bias_side eq 1
      let scale = 1 - $drift/$deep_true
      if scale le 0
        let scale = 0.5
      end
      let weight = $shallow_drift*scale
      set shallow_drift = "$&weight"
    end
    set deep_x = $gate_x
    set deep_v = $gate_v
    set deep_db = $amp_db
    set deep_drift = $drift
    set deep_true = $drift
    set have_deep = 1
    set bias_side = 1
  else
    if $bias_side eq -1
      let scale = 1 - $drift/$shallow_true
      if scale le 0
        let scale = 0.5
      end
      let weight = $deep_drift*scale
      set deep_drift = "$&weight"
    end
    set shallow_x = $gate_x
    set shallow_v = $gate_v
    set shallow_db = $amp_db
    set shallow_drift = $drift
    set shallow_true = $drift
    set have_shallow = 1
    set bias_side = -1
  end
  let bracketed = $have_deep * $have_shallow
  if bracketed eq 1
    let next_x = $deep_x - $deep_drift*($shallow_x - $deep_x)/($shallow_drift - $deep_drift)
  else
    let slope = -100*$amp_v
    let grow = 0
    if $count gt 0
      let secant = ($drift - $last_drift)/($gate_x - $last_x)
      if secant lt 0
        let slope = secant
        * two runs a millivolt or two apart can drift alike, and their secant would take the
        * 0.15 v step; none is taken flatter than 0.02 mv/us per mv, the flattest seen near an
        * equilibrium
        if slope gt -20*$amp_v
          let slope = -20*$amp_v
        end
      else
        let grow = 1.5*abs($gate_x - $last_x)
      end
    end
    let step = -$drift/slope
    if abs(step) lt grow
      let step = grow*step/abs(step)
    end
    let limit = 0.15/$amp_v
    if step gt limit
      let step = limit
    end
    if step lt -limit
      let step = -limit
    end
    let next_x = $gate_x + step
  end

  set last_db = $amp_db
  set last_err = $err
  set amp_db = "$&next"
  set last_x = $gate_x
  set last_drift = $drift
  set gate_x = "$&next_x"

  * runs after the first restart vstore and v1 near their levels, so they need no longer
  * record than the drift windows do
  if $count eq 0
    let restart = 600n
    if $tstop lt 600n
      let restart = $tstop
    end
    set tstop = "$&restart"
    let from = $tstop - 20/900e6
    set from = "$&from"
    let span = $from - $early_from
    set span = "$&span"
  end
  let count = $count + 1
  set count = "$&count"
end

* figures only from a run that met both targets
if $done eq 1
  let steps = $count + 1
  let bias_drift = $drift
  let vstore_drift = 1e-3*(vstore_late - vstore_early)/$span
  let v1_drift = 1e-3*(v1_late - v1_early)/$span
  let kick_drift = 1e-3*(kick_late - kick_early)/$span
  echo "search_steps = $&steps"
  echo "bias_v = $&bias_late"
  echo "bias_start_v = $gate_v"
  echo "bias_drift_mv_per_us = $&bias_drift"
  echo "vstore_drift_mv_per_us = $&vstore_drift"
  echo "v1_drift_mv_per_us = $&v1_drift"
  echo "kick_drift_mv_per_us = $&kick_drift"
  if $?fixed_amplitude
    meas tran vrect_window avg v(vstore) from=$from to=$tstop
    echo "result pdel $&pin_w"
    echo "result vrect $&vrect_window"
    echo "result bias $&bias_late"
    echo "result bias_drift $&bias_drift"
    echo "result vstore_drift $&vstore_drift"
    echo "result v1_drift $&v1_drift"
  else
    wrdata pce.dat v(rfp) i(vinp) v(rfn) i(vinn) v(vstore)
  end
else
  echo "search did not reach the delivered power and the bias equilibrium in 14 steps"
end
rusage totalcputime
.endc
