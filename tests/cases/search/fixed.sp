search case: fixed amplitude of 0.4 v, equilibrium at -0.25 v
.param pin_dbm=-10 rload=11000 rate=1e5 amp=0.4 veq=-0.25 vsg=0.651 bend=0
vstop stop 0 700n
.include toy.spice
.include benches/pce_start.spice
.include benches/bias_search.spice
.end
