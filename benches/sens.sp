sens: lowest available rf power at which the storage, held at the rising trip, takes no net current

.include benches/rf_network.spice
.include cells/harvester.spice

* the trip testbench's tester ramp on vstore through 100 ohm, held at the trip after it
.include benches/trip_ramp.spice

.param amp=0
vemf emf 0 sin(0 {amp} 900meg)
xnet emf rfp rfn rf_network
xdut rfp rfn vstore vout pg pgt vddt 0 harvester
csensor vout 0 1p
vddt vddt 0 0

bhalf half 0 v=v(vstore)/2
bv1 v1 0 v=v(xdut.v1)
bbias bias 0 v=(v(xdut.xrect.g0a) + v(xdut.xrect.g0b))/2

* at rest for the ramp; the runs with rf restart v1 and the start kick's plates where the last
* one ended and set the gates, first at minus half the trip, an estimate. the plates, window and
* recharge node and rfon start the ramp at 0 v, and the window, recharge node and rfon every run,
* where the ramp from 0 v and a carrier that has run for a while leave them
.param v1init=0 vgate=0 vkick=0
.ic v(xdut.v1)={v1init} v(xdut.xrect.g0a)={vgate} v(xdut.xrect.g0b)={vgate}
.ic v(xdut.xrect.kicka)={vkick} v(xdut.xrect.kickb)={vkick} v(xdut.xrect.kickg)=0
.ic v(xdut.xrect.kickx)=0 v(xdut.xrect.rfon)=0
bkick kick 0 v=(v(xdut.xrect.kicka) + v(xdut.xrect.kickb))/2

.include benches/sens_search.spice
.end
