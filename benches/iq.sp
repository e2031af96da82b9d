iq: rf-off current from vstore held after a rising ramp, and after the carrier stops

.include benches/rf_network.spice
.include cells/harvester.spice

* park = 0: rf off throughout, the balun still grounds the pins.
* park = 1: -10 dbm available until toff with vstore held at 1.45 v, then the carrier stops
.param park=0
.param amp={sqrt(8*50*1e-4)}
.param toff=0.5u
.param gpumped=-0.44
vemf emf cut sin(0 {park*amp} 900meg)
* toff is a whole number of carrier cycles, so this source cancels the carrier exactly
vcut cut 0 sin(0 {-park*amp} 900meg {toff})
xnet emf rfp rfn rf_network
xdut rfp rfn vstore vout pg pgt vddt 0 harvester
vddt vddt 0 0
vsensor vout sensor 0
rsensor sensor 0 10k

* hold at vhold after a 10 us ramp, then step to 1.45 v and 1.8 v; at 1.45 v throughout for park = 1
.param vrest={vhold}
.param vfirst={park*1.45 + (1 - park)*vrest}
vhold vstore 0 pwl(0 {park*1.45} 10u {vfirst} 100u {vfirst} 110u 1.45 160u 1.45 170u 1.8 220u 1.8)

* stage-0 gates at their pumped equilibrium at -10 dbm (park = 1), at rest otherwise, and the
* start-kick plates and window low, where a carrier that has run for a while leaves them; with park = 0 the
* storage starts at 0 v, where they are low anyway
.ic v(xdut.xrect.g0a)={park*gpumped} v(xdut.xrect.g0b)={park*gpumped}
.ic v(xdut.xrect.kicka)=0 v(xdut.xrect.kickb)=0 v(xdut.xrect.kickg)=0

.control
set wr_singlescale
set wr_vecnames
tran 20n 220u 0 50n

* own current of the chip above the trip, with the sensor's share taken out
let own = -i(vhold) - i(vsensor)
meas tran own145 avg own from=140u to=160u
meas tran own18 avg own from=200u to=220u
let own145_ua = own145*1e6
let own18_ua = own18*1e6
echo "own145_ua = $&own145_ua"
echo "own18_ua = $&own18_ua"
wrdata iq.dat i(vhold)

* carrier stopped: own current 10 us after its end. a tighter truncation-error bound keeps
* about 45 steps a carrier cycle, enough for the park detector's pulses, and long steps once it stops
alterparam park=1
reset
option trtol=0.2
tran 20n 11u 0 50n
let own = -i(vhold) - i(vsensor)
meas tran ownpark avg own from=10u to=11u
let ownpark_ua = ownpark*1e6
echo "ownpark_ua = $&ownpark_ua"
rusage totalcputime
.endc
.end
