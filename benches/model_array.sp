* Shirova model: the nominal transistor array, register lines from the voltage of codev

.param iref=8u
.include ../spice/shirova_analog.spice
.include iref.inc
.include lines_swept.inc

Vdd vdd 0 {vdd}
Vcode codev 0 255
Vpin iout 0 1.2
Xdut vdd 0 iref iout en ready l0 l1 l2 l3 l4 l5 l6 l7 l8 l9 l10 l11 l12 l13 l14 l15 l16 l17 l18 zero
+ sleep vcas vcas shirova_analog

* Agreement is judged to 0.1 LSB and output resistance from changes of pA, so the solution must
* converge far below the default tolerances. benches/model_bench.py tightens them again for a second sweep.
* These sweeps keep the default solver: with KLU they fell back on transient operating points at
* ff_hot and ss_cold once the array was extracted.
.options reltol=1e-7 abstol=1e-15 vntol=1e-10
