* Shirova DC current of every code, register lines driven directly, pin at its settled dac level

.param iref=8u
.include ../spice/shirova_analog.spice
.include iref.inc
.include lines_swept.inc

Vdd vdd 0 {vdd}
Vcode codev 0 0
Xdut vdd 0 iref iout en ready l0 l1 l2 l3 l4 l5 l6 l7 l8 l9 l10 l11 l12 l13 l14 l15 l16 l17 l18 zero
+ sleep vcas vcas shirova_analog

* bench load; benches/dac.py adds the control section that sets each code
Vreturn return 0 1.5
Rload return load 3k
Vmeas load iout 0

.options klu
