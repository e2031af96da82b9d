* a resistive pin pair and three nodes with set dynamics in place of the rectifier: the gate
* node g relaxes towards veq at 0.1 /us, vstore rises at 2 mv/us and v1 falls at 1 mv/us

vemf emf 0 sin(0 {amp} 900meg)
rsource emf rfp_ext 50
vinp rfp_ext rfp 0
rpin rfp 0 180
vinn 0 rfn 0

cgate g 0 1p
bgate 0 g i=1p*1e5*({veq} - v(g))
bbias bias 0 v=v(g)
cstore vstore 0 10p
istore 0 vstore 20n
cv1 v1 0 10p
iv1 v1 0 10n

.ic v(vstore)={vinit} v(v1)={v1init} v(g)={vgate}
vtstep tstep 0 10p
