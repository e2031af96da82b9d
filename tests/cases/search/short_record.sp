search case: a record too short to read the drift past the start
.param pin_dbm=-10 rload=11000 amp=0.5 veq=-0.3
vstop stop 0 500n
.include toy.spice
.include benches/pce_start.spice
.include benches/pce_search.spice
.end
