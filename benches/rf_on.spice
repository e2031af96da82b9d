* whole circuit at rest with its storage held at {start} by the tester through a relay, which
* opens 50 ns before rf at {pav} dbm available starts at {ton} with a 2 ns rise of its envelope.
* the operating point is the chip at rest with rf off, so v1, the stage-0 gates and the detector
* start where a chip waiting at that storage voltage has them. the deck sets pav, start, ton,
* storage and loads

.include benches/rf_network.spice
.include cells/harvester.spice

.param amp={sqrt(8*50*1e-3*pwr(10, pav/10))}
bemf emf 0 v={amp}*sin(2*pi*900e6*(time - {ton}))*min(1, max(0, (time - {ton})/2n))
xnet emf rfp rfn rf_network
xdut rfp rfn vstore vout pg pgt vddt 0 harvester
vddt vddt 0 0

vforce force 0 {start}
vrelay relay 0 pwl(0 1 {ton - 50n} 1 {ton - 40n} 0)
srelay force vstore relay 0 relay
.model relay sw vt=0.5 vh=0.1 ron=100 roff=1e13

bbias bias 0 v=(v(xdut.xrect.g0a) + v(xdut.xrect.g0b))/2
bv1 v1 0 v=v(xdut.v1)
vton ton 0 {ton}
