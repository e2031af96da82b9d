* first estimates of the starts, from the target power: storage at the level that the load would
* take at 50%, v1 at half of it, and the stage-0 gates at -0.41 v at -10 dbm, 8 mv deeper for
* each db more. their equilibrium moves little with the swing (-0.395 v at -10 dbm and -0.411 v
* at -8 dbm delivered into 11 kohm, tt), and -0.41 v is a little deeper than it, where the drift
* is steep and its secant tells the way; on the shallow side the drift is flat and the secant
* oversteps. the search moves the first start with process and temperature
* (benches/pce_search.spice), then the gates to their own equilibrium, and restarts storage and
* v1 from the levels that each run ends at
.param vinit={sqrt(0.5e-3*pwr(10, pin_dbm/10)*rload)}
.param v1init={vinit/2}
.param vgate={-0.41 - 8e-3*(pin_dbm + 10)}
* the start kick's plates, window and recharge node, and rfon, at 0 v, where a carrier that has
* run for a while holds them. with rfon at vstore, rfoff would start low and the recharge would
* feed the floating plates for the rest of the record, which moved the gates' equilibrium at tt
* from -0.39 to -0.32 v. the searches print the plates' drift, the one of these that couples onto
* the gates
.param vkick=0
