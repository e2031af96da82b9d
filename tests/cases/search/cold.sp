search case: the replica reads 0.861 v, as at ss_cold, so the first start is 0.168 v deeper, at -0.578 v; equilibrium at -0.6 v
.param pin_dbm=-10 rload=11000 rate=1e5 amp=0.5 veq=-0.6 vsg=0.861 bend=0
vstop stop 0 700n
.include toy.spice
.include benches/pce_start.spice
.include benches/pce_search.spice
.end
