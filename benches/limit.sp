limit: storage ceiling with a step to 0 dbm available and no load

.include benches/rf_network.spice
.include cells/harvester.spice

* -10 dbm from 0 v, stepped to {pav_dbm} at 5 us on a carrier zero crossing, once the
* limiter's reference has settled; a cold start straight into 0 dbm is a separate case
.param pav={pav_dbm}
.param amp_low={sqrt(8*50*1e-3*pwr(10, -10/10))}
.param amp_high={sqrt(8*50*1e-3*pwr(10, pav/10))}
vemf_low emf mid sin(0 {amp_low} 900meg)
vemf_step mid 0 sin(0 {amp_high - amp_low} 900meg 5u)
xnet emf rfp rfn rf_network
xdut rfp rfn vstore vout pg pgt vddt 0 harvester
vddt vddt 0 0
cstore vstore 0 10p

.control
tran 10p 7.5u 0 10p
meas tran vstore_peak max v(vstore)
meas tran vstore_end avg v(vstore) from=7u to=7.5u

* highest gate-oxide stress on the rectifier devices, each gate against its source and drain
let a1 = v(xdut.xrect.a1)
let b1 = v(xdut.xrect.b1)
let a2 = v(xdut.xrect.a2)
let b2 = v(xdut.xrect.b2)
let v1 = v(xdut.v1)
let g0a = v(xdut.xrect.g0a)
let g0b = v(xdut.xrect.g0b)
let top = v(vstore)
let vgate_max = 0
foreach stress b1 b1-a1 a1 g0b-v1 g0b-a1 g0a-v1 g0a-b1 b2-v1 b2-a2 a2-v1 b1-top b1-a2 a1-top a1-b2 g0b g0b-g0a g0a v1
  let peak = vecmax(abs($stress))
  if peak gt vgate_max
    let vgate_max = peak
  end
end
echo "vgate_max = $&vgate_max"
.endc
.end
