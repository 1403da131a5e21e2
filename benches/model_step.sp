* Shirova model: code steps of the analog cells into the bench load, register lines from PWL sources

.param iref=8u
.include ../spice/shirova_analog.spice
.include iref.inc

Vdd vdd 0 {vdd}
Xdut vdd 0 iref iout en ready l0 l1 l2 l3 l4 l5 l6 l7 l8 l9 l10 l11 l12 l13 l14 l15 l16 l17 l18 zero
+ sleep vcas vcas shirova_analog

* bench load; benches/model_bench.py adds the register lines and the control section
Vreturn return 0 1.5
Rload return load 3k
Cload load 0 10p
Vmeas load iout 0

.options method=gear reltol=1e-6 abstol=1e-13 klu
