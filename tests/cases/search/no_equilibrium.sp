search case: the gate node pumps down at every level, so no drift changes sign
.param pin_dbm=-10 rload=11000 rate=1e5 amp=0.5 veq=-20 vsg=0.651 bend=0
vstop stop 0 700n
.include toy.spice
.include benches/pce_start.spice
.include benches/pce_search.spice
.end
