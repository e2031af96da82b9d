sens case: net current 20 ua times (amp/a0 - 1), zero at -13 dbm available
.param amp=0 veq=-0.7 threshold=1.2
.param a0={sqrt(8*50*1e-3*pwr(10, -1.3))}
.include toy.spice
bharvest 0 vstore i=20u*({amp}/{a0} - 1)
.include benches/sens_search.spice
.end
