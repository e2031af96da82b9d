search case: equilibrium at -0.12 v, above the first estimate of -0.41 v
.param pin_dbm=-10 rload=11000 rate=1e5 amp=0.5 veq=-0.12 vsg=0.651 bend=0
vstop stop 0 700n
.include toy.spice
.include benches/pce_start.spice
.include benches/pce_search.spice
.end
