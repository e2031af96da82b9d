* a comparator in place of the detector and set currents in place of the rectifier: pg follows
* vstore above 1.2 v, the gate node g relaxes towards veq at 1 /us, the kick plates fall at
* 2 mv/us, and the rf source gives the storage a current set by the deck's bharvest
.include benches/trip_ramp.spice
cstore vstore 0 10p
bpg pg 0 v=v(vstore) > {threshold} ? v(vstore) : 0
bhalf half 0 v=v(vstore)/2
cgate g 0 1p
bgate 0 g i=1p*1e6*({veq} - v(g))
bbias bias 0 v=v(g)
cv1 v1 0 10p
rv1 v1 0 1g
.param v1init=0 vgate=0 vkick=0
ckick kick 0 10p
ikick kick 0 20n
.ic v(v1)={v1init} v(g)={vgate} v(kick)={vkick}
