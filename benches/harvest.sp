harvest: whole circuit charging storage and cycling the sensor supply

.param pav={pav_dbm}
.param start={vstart}
.param ton=0.2u
.include benches/rf_on.spice

* 100 pf storage; the sensor is 20 kohm with cvout kept to cstore/100
cstore vstore 0 100p
rsensor vout 0 20k
csensor vout 0 1p

* 6 us of rf from 0.9 v, 9 us from empty, where the first pg comes after about 3.3 us and
* each cycle takes about 1.8 us
vstop stop 0 {start > 0.45 ? 6.2u : 9.2u}

.control
set wr_singlescale
set wr_vecnames
op
let stop = v(stop)
set stop = "$&stop"
* pg_cycles is a count of edges, so a 30 ps step, 37 points a carrier cycle, serves
tran 30p $stop 0 30p
wrdata harvest.dat v(vstore) v(pg)
rusage totalcputime
.endc
.end
