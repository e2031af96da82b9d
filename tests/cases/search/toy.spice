* a resistive pin pair and four nodes with set dynamics in place of the rectifier: the gate
* node g relaxes towards veq at rate, faster below veq by exp(bend (veq - g)), vstore rises at 2
* mv/us, v1 falls at 1 mv/us and the kick plates rise at 3 mv/us

vemf emf 0 sin(0 {amp} 900meg)
rsource emf rfp_ext 50
vinp rfp_ext rfp 0
rpin rfp 0 180
vinn 0 rfn 0

cgate g 0 1p
bgate 0 g i=1p*{rate}*({veq} - v(g))*exp({bend}*({veq} - v(g)))
bbias bias 0 v=v(g)
cstore vstore 0 10p
istore 0 vstore 20n
cv1 v1 0 10p
iv1 v1 0 10n

* the replica's source-gate voltage, as the testbenches' pfet reads it at a corner
vvsgrep vsgrep 0 {vsg}

ckick kick 0 10p
ikick 0 kick 30n

.ic v(vstore)={vinit} v(v1)={v1init} v(g)={vgate} v(kick)={vkick}
vtstep tstep 0 10p
