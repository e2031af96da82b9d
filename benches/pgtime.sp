pgtime: rf on to power-good rising, storage precharged by a ramp

.include benches/rf_network.spice
.include cells/harvester.spice

* rf switched on at 1.5 us, after the precharge source is released
.param pav={pav_dbm}
.param amp={sqrt(8*50*1e-3*pwr(10, pav/10))}
vemf emf 0 sin(0 {amp} 900meg 1.5u)
xnet emf rfp rfn rf_network
xdut rfp rfn vstore vout pg pgt vddt 0 harvester
cstore vstore 0 {cstore}
vddt vddt 0 0

* tester ramp to vstart, then the relay opens
vforce force 0 pwl(0 0 1u {vstart} 2u {vstart})
vrelay relay 0 pwl(0 1 1.3u 1 1.31u 0)
srelay force vstore relay 0 relay
.model relay sw vt=0.5 vh=0.1 ron=100 roff=1e13

.control
set wr_singlescale
set wr_vecnames
tran 10p 4u 0 10p
wrdata pgtime.dat v(pg) v(vstore) v(rfp) v(rfn) v(xdut.v1)
.endc
.end
