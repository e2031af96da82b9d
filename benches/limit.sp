limit: storage ceiling from a cold start, after start-up, and the clamp loop's steps, 10 pf and no load

.include benches/rf_network.spice
.include cells/harvester.spice

* {pav_dbm} from 0 v, down to -10 dbm at 1.5 us, back up at 2 us, 1 db higher at 2.5 us,
* then 100 ua of load from 3 us. every rf step falls on a carrier zero crossing.
.param pav={pav_dbm}
.param amp_high={sqrt(8*50*1e-3*pwr(10, pav/10))}
.param amp_low={sqrt(8*50*1e-3*pwr(10, -10/10))}
.param amp_step={sqrt(8*50*1e-3*pwr(10, (pav+1)/10))}
vemf_on emf s1 sin(0 {amp_high} 900meg)
vemf_down s1 s2 sin(0 {amp_low - amp_high} 900meg 1.5u)
vemf_up s2 s3 sin(0 {amp_high - amp_low} 900meg 2u)
vemf_step s3 0 sin(0 {amp_step - amp_high} 900meg 2.5u)
xnet emf rfp rfn rf_network
xdut rfp rfn vstore vout pg pgt vddt 0 harvester
vddt vddt 0 0
cstore vstore 0 10p
iload vstore 0 pwl(0 0 3u 0 3.001u 100u)

* 5 ns probe filter, which takes out the carrier ripple but not the loop's own swings
eprobe probe 0 vstore 0 1
rprobe probe filtered 1k
cprobe filtered 0 5p

.control
tran 20p 3.5u 0 20p

meas tran vstore_peak_cold max v(vstore) from=0 to=1.5u
meas tran vstore_peak max v(vstore) from=1.5u to=3.5u

* highest gate-oxide stress on the rectifier devices, each gate against its source and drain
let a1 = v(xdut.xrect.a1)
let b1 = v(xdut.xrect.b1)
let a2 = v(xdut.xrect.a2)
let b2 = v(xdut.xrect.b2)
let v1 = v(xdut.v1)
let g0a = v(xdut.xrect.g0a)
let g0b = v(xdut.xrect.g0b)
let top = v(vstore)
let clamp = v(xdut.clamp)
let rfon = v(xdut.xrect.rfon)
let rfoff = v(xdut.xrect.rfoff)
let park = v(xdut.xrect.park)
let kickon = v(xdut.xrect.kickon)
let kickg = v(xdut.xrect.kickg)
let kicka = v(xdut.xrect.kicka)
let kickb = v(xdut.xrect.kickb)
let kickx = v(xdut.xrect.kickx)
let vgate_max = 0
foreach stress b1 b1-a1 a1 g0b-v1 g0b-a1 g0a-v1 g0a-b1 b2-v1 b2-a2 a2-v1 b1-top b1-a2 a1-top a1-b2 g0b g0b-g0a g0a v1 clamp-a1 clamp-b1 b1-rfon a1-rfon rfon top rfon-top rfon-rfoff park park-v1 park-g0a park-g0b a1-kickon b1-kickon kickg-kicka kickg-kickb kickg-kickon b1-kickg a1-kickg rfoff-kickx rfoff-top kicka kickb kickg kickx
  let peak = vecmax(abs($stress))
  if peak gt vgate_max
    let vgate_max = peak
  end
end
echo "vgate_max = $&vgate_max"

* step responses on the filtered vstore, resampled every 20 ps
linearize v(filtered)
let w = v(filtered)
let index = vector(length(w))
let i_step = floor(2.5u/20p)
let i_load = floor(3u/20p)
let i_end = length(w) - 1

* rf step: the undershoot below the settled value that follows the first peak, as a share
* of that first rise. a loop without ringing settles from its peak without dipping below the
* final value. the first rise is the divisor because the settled change shrinks as the
* regulation stiffens, and a few millivolts of reference drift then swamp it
let rf_before = mean(w[i_step - 2500, i_step])
let rf_after = mean(w[i_load - 2500, i_load])
let rf_window = w[i_step, i_load]
let rf_peak = vecmax(rf_window)
let rf_peak_at = vecmax((rf_window ge rf_peak) * index[0, i_load - i_step])
let rf_tail = rf_window[rf_peak_at, i_load - i_step]
let rf_undershoot_pct = 100 * (rf_after - vecmin(rf_tail)) / (rf_peak - rf_before)
echo "rf_undershoot_pct = $&rf_undershoot_pct"

* load step: the overshoot above the settled value that follows the first dip, as a share of that dip
let load_before = rf_after
let load_after = mean(w[i_end - 2500, i_end])
let load_window = w[i_load, i_end]
let load_dip = vecmin(load_window)
let load_dip_at = vecmax((load_window le load_dip) * index[0, i_end - i_load])
let load_tail = load_window[load_dip_at, i_end - i_load]
let load_overshoot_pct = 100 * (vecmax(load_tail) - load_after) / (load_before - load_dip)
echo "load_overshoot_pct = $&load_overshoot_pct"

rusage totalcputime
.endc
.end
