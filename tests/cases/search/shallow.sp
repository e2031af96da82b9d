search case: equilibrium at -0.12 v, above the first estimate of -0.34 v
.param pin_dbm=-10 rload=11000 amp=0.5 veq=-0.12
vstop stop 0 700n
.include toy.spice
.include benches/pce_start.spice
.include benches/pce_search.spice
.end
