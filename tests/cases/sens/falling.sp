sens case: the net current is negative and falls as the amplitude grows
.param amp=0 veq=-0.7 threshold=1.2
.include toy.spice
bharvest 0 vstore i=-1u - 20u*{amp}
.include benches/sens_search.spice
.end
