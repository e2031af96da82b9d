search case: a record too short to read the drift past the start
.param pin_dbm=-10 rload=11000 rate=1e5 amp=0.5 veq=-0.3 vsg=0.651 bend=0
vstop stop 0 500n
.include toy.spice
.include benches/pce_start.spice
.include benches/pce_search.spice
.end
