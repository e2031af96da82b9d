pce: efficiency and rectified voltage at a delivered rf power

.include benches/rf_network.spice
.include cells/harvester.spice

.param amp=0.5
vemf emf 0 sin(0 {amp} 900meg)
xnet emf rfp_ext rfn_ext rf_network
vinp rfp_ext rfp 0
vinn rfn_ext rfn 0
xdut rfp rfn vstore vout pg pgt vddt 0 harvester
rload vstore 0 {rload}
csensor vout 0 1p
vddt vddt 0 0

* vout carries no sensor: above the trip the switch would add it to rload
* and cycle the storage, so the efficiency would not settle

* targets as node voltages, so the control block can read them
* the record grows with the load, which sets the settling of the storage node
vtarget target 0 {pin_dbm}
vstop stop 0 {400n + rload*12p}

.control
set wr_singlescale
set wr_vecnames
op
let target = v(target)
set target_dbm = "$&target"
let stop = v(stop)
set tstop = "$&stop"
let from = stop - 20/900e6
set from = "$&from"

* search on the emf amplitude in db: secant steps until the target is bracketed,
* then bisection, because delivered power can jump where the rectifier turns on;
* loop state lives in shell variables because every reset opens a new plot
let first = 20*log10(sqrt(8*50*1e-3*10^($target_dbm/10)/0.7))
set amp_db = "$&first"
set last_db = 0
set last_err = 0
set have_low = 0
set have_high = 0
set low_db = 0
set high_db = 0
set count = 0
set done = 0
while $count lt 14
  let amp_v = 10^($amp_db/20)
  set amp_v = "$&amp_v"
  alterparam amp = $amp_v
  reset
  tran 10p $tstop 0 10p
  let pw = v(rfp)*i(vinp) + v(rfn)*i(vinn)
  meas tran pin_w avg pw from=$from to=$tstop
  let err = 10*log10(pin_w/1e-3) - $target_dbm
  set err = "$&err"
  echo "search step $count amp $amp_v err $err"
  if abs($err) lt 0.02
    set done = 1
    break
  end
  if $err lt 0
    set low_db = $amp_db
    set have_low = 1
  else
    set high_db = $amp_db
    set have_high = 1
  end
  let bracketed = $have_low * $have_high
  if bracketed eq 1
    let next = ($low_db + $high_db)/2
  else
    if $count eq 0
      let slope = 1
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
.endc
.end
