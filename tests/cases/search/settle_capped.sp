search case: from rest at 0.1 /us the gates need 42 us, past the 11 us record
.param pin_dbm=-10 rload=11000 rate=1e5 amp=0.5 veq=-0.3 vsg=0.651 bend=0
vstop stop 0 700n
.include toy.spice
rfilter bias biasavg 5k
cfilter biasavg 0 1p
.include benches/pce_start.spice
.include benches/pce_search.spice
.include benches/bias_settle_run.spice
.end
