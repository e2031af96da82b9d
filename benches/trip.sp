trip thresholds of power-good on a slow storage ramp without rf

.include benches/trip_ramp.spice

* the harvester's blocks and wire loads (cells/harvester.spice) without the rectifier. with rf
* off it draws nanoamps, which move vstore through the tester's 100 ohm by microvolts, and its
* extracted devices doubled the cost of every run
xdet vstore pg pgb 0 detector
xlim vstore clamp 0 limiter
xsw vstore pg vout 0 load_switch
xshift vstore vddt pg pgb pgt 0 pg_shifter
cwire_pg pg 0 10f
cwire_pgb pgb 0 5f
cwire_vout vout 0 20f
cwire_pgt pgt 0 5f

vvddt vddt 0 {vddt}
rvout vout 0 10k

.control
run
set wr_singlescale
set wr_vecnames
wrdata trip.dat v(vstore) v(pg)
rusage totalcputime
.endc
.end
