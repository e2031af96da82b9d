* delivered-power search shared by the efficiency testbenches. the deck supplies the nodes
* rfp, rfn and vstore, the probes vinp and vinn, the sources stop (s) and tstep (s), the
* amplitude parameter amp, and an .ic of vstore, v1 and the stage-0 gates from vinit and vgate
* (benches/pce_start.spice)

* target as a node voltage, so the control block can read it
vtarget target 0 {pin_dbm}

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

* search on the emf amplitude in db: secant steps until the target is bracketed,
* then false position inside the bracket, halving the weight of an end that stays
* (illinois), because delivered power can jump where the rectifier turns on.
* the first slope is 1.4 db per db, not 1: the input resistance falls as the
* amplitude grows. loop state lives in shell variables because every reset opens a new plot
let first = 20*log10(sqrt(8*50*1e-3*10^($target_dbm/10)/0.7))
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
set count = 0
set done = 0
while $count lt 14
  let amp_v = 10^($amp_db/20)
  set amp_v = "$&amp_v"
  alterparam amp = $amp_v
  reset
  tran $tstep $tstop 0 $tstep
  let pw = v(rfp)*i(vinp) + v(rfn)*i(vinn)
  meas tran pin_w avg pw from=$from to=$tstop
  let err = 10*log10(pin_w/1e-3) - $target_dbm
  set err = "$&err"
  echo "search step $count amp $amp_v err $err"
  if abs($err) lt 0.05
    set done = 1
    break
  end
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
  else
    if $count eq 0
      let slope = 1.4
    else
      let slope = ($err - $last_err)/($amp_db - $last_db)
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
  set last_db = $amp_db
  set last_err = $err
  set amp_db = "$&next"
  let count = $count + 1
  set count = "$&count"
end

* pce.dat is written only when the search met its target
if $done eq 1
  wrdata pce.dat v(rfp) i(vinp) v(rfn) i(vinn) v(vstore)
else
  echo "search did not reach the delivered power"
end
rusage totalcputime
.endc
