search case: a drift steep on the deep side and flat on the shallow one, as the gates have, with its equilibrium at -0.36 v, 50 mv above the first start
.param pin_dbm=-10 rload=11000 rate=1e5 amp=0.5 veq=-0.36 vsg=0.651 bend=30
vstop stop 0 700n
.include toy.spice
.include benches/pce_start.spice
.include benches/pce_search.spice
.end
