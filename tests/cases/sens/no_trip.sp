sens case: pg never rises on the ramp
.param amp=0 veq=-0.7 threshold=2.5
.include toy.spice
bharvest 0 vstore i=0
.include benches/sens_search.spice
.end
