.control
* ngspice tightens trtol to 1 when a deck holds xspice devices; the default of 7, which the trip
* bench runs with, is kept
set xtrtol=7
run

* the 24 bits follow done, one a clock period, each sampled in the middle of its period
let done_level = v(done)/v(vddt)
let tdo_level = v(tdo)/v(vddt)
let found_done = 0
meas tran done_at when done_level=0.5 rise=1 from=1u
let found_done = done_at gt 0
let rise_count = 0
let fall_count = 0
let unclear = 0
if found_done
  let bit = 0
  while bit lt 24
    let sample_at = done_at + 50n + bit*100n
    let level = 0.5
    let level = tdo_level[floor(length(time)*mean(time lt sample_at) + 0.5)]
    let unclear = unclear + ((level gt 0.1) and (level lt 0.9))
    if bit lt 12
      let rise_count = 2*rise_count + (level gt 0.5)
    else
      let fall_count = 2*fall_count + (level gt 0.5)
    end
    let bit = bit + 1
  end
end

* decoding for count zero at the start of a 10 V/ms ramp, less the synchroniser's latency
let rise_decoded_v = (rise_count - 3)/1000
let fall_decoded_v = (3603 - fall_count)/1000

* trips on the chip's own vstore, where pg crosses half of it. the rise is searched from 0.5 v
* to the top of the ramp and the fall from the top to the end of the ramp, where pg and half
* would meet again at 0 v
let found_rise = 0
let found_fall = 0
meas tran vstore_at_rise find v(vstore) when v(pg)=v(half) rise=1 from=50u to=180u
meas tran vstore_at_fall find v(vstore) when v(pg)=v(half) fall=1 from=181u to=360u
let found_rise = vstore_at_rise gt 0
let found_fall = vstore_at_fall gt 0

if found_done and found_rise and found_fall and (unclear eq 0)
  let rise_error_mv = 1000*abs(rise_decoded_v - vstore_at_rise)
  let fall_error_mv = 1000*abs(fall_decoded_v - vstore_at_fall)
  echo "rise_count = $&rise_count"
  echo "fall_count = $&fall_count"
  echo "rise_decoded_v = $&rise_decoded_v"
  echo "fall_decoded_v = $&fall_decoded_v"
  echo "rise_vstore_v = $&vstore_at_rise"
  echo "fall_vstore_v = $&vstore_at_fall"
  echo "rise_error_mv = $&rise_error_mv"
  echo "fall_error_mv = $&fall_error_mv"
else
  echo "testmode: error: done, a pg edge or a clean tdo bit is missing, so no trip is printed"
end
rusage totalcputime
.endc
