* Shirova model: one nominal unit cell on the real reference, drain at SUM's level

.param iref=8u
.include iref.inc

Vdd vdd 0 {vdd}

* The core's loop is closed on an ideal full-scale sink with the pin at 1.2 V, as in the mismatch
* bench. Vreference lifts the reference's source line and Vsource the unit's own source and body,
* so that benches/model_bench.py can take the unit's slope on each.
Xcore vdd 0 vssc iref vgu sum cd vbn vcas vcas shirova_core
Iarray sum 0 255u
Vpin cd 0 1.2
Vreference vssc 0 0

* unit with its switch on, drain and dump side at SUM's level plus Vdrain
Elevel level shift sum 0 1
Vdrain shift 0 0
Vprobe level drain 0
Xunit source vgu drain level vdd 0 shirova_unit
Vsource source 0 0

* The slopes are differences of a few percent of 1 uA, read far below the default tolerances
.options reltol=1e-7 abstol=1e-15 vntol=1e-10
