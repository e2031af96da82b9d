pgtime: rf on to power-good rising, from the chip at rest with its storage precharged

.param pav={pav_dbm}
.param start={vstart}
.param ton=0.2u
.include benches/rf_on.spice
cstore vstore 0 {cstore}

.control
set wr_singlescale
set wr_vecnames
* a time, not an efficiency, so a 20 ps step serves. the record stops once pg passes 1 v, above
* vstore/2 at every trip, so that it holds no more carrier than the figure needs; at most it
* holds 2.5 us of carrier
stop when v(pg) > 1
tran 20p 2.7u 0 20p

* the rest state that the carrier finds
let t_on = v(ton)[0]
set t_on = "$&t_on"
meas tran bias_on_v find v(bias) at=$t_on
meas tran v1_on_v find v(v1) at=$t_on
meas tran pg_on_v find v(pg) at=$t_on

wrdata pgtime.dat v(pg) v(vstore)
rusage totalcputime
.endc
.end
