* tuned once at tt for -10 dbm delivered into 11 kohm, where the core reads 3.34 kohm
* with 128 ff differential: z0 = sqrt(50 * 3.09 kohm) = 393 ohm, and lres resonates the
* core capacitance. every element has q 30 at 900 mhz as a series loss resistor.

.subckt rf_network emf rfp rfn
rsource emf src 50

* lattice balun
l1 src l1q 69.5n
rl1q l1q rfp 13.1
c1 src c1q 0.450p
rc1q c1q rfn 13.1
c2 0 c2q 0.450p
rc2q c2q rfp 13.1
l2 0 l2q 69.5n
rl2q l2q rfn 13.1

* shunt inductor across the pins
lres rfp lresq 244n
rlresq lresq rfn 46.1
.ends
