harvest: whole circuit charging storage and cycling the sensor supply

.include benches/rf_network.spice
.include cells/harvester.spice

* rf switched on at 1.5 us, after the precharge source is released
.param pav={pav_dbm}
.param amp={sqrt(8*50*1e-3*pwr(10, pav/10))}
vemf emf 0 sin(0 {amp} 900meg 1.5u)
xnet emf rfp rfn rf_network
xdut rfp rfn vstore vout pg pgt vddt 0 harvester
vddt vddt 0 0

* 100 pf storage; the sensor is 20 kohm with cvout kept to cstore/100
cstore vstore 0 100p
rsensor vout 0 20k
csensor vout 0 1p

* tester ramp to vstart, then the relay opens
.param start={vstart}
vforce force 0 pwl(0 0 1u {start} 2u {start})
vrelay relay 0 pwl(0 1 1.3u 1 1.31u 0)
srelay force vstore relay 0 relay
.model relay sw vt=0.5 vh=0.1 ron=100 roff=1e13

* 6 us of rf from 0.9 v, 10 us from empty
vstop stop 0 {start > 0.45 ? 7.5u : 11.5u}

.control
set wr_singlescale
set wr_vecnames
op
let stop = v(stop)
set stop = "$&stop"
tran 10p $stop 0 10p
wrdata harvest.dat v(vstore) v(pg)
.endc
.end
