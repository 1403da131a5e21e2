* Shirova unit mismatch: 64 unit cells on one VGU from the reference, drains at SUM's level

.param iref=8u
.include iref.inc
.include unit_cells.inc

Vdd vdd 0 {vdd}

* The core's loop stays closed, with an ideal sink standing in for the array at full scale and the
* pin's gate bypassed, so SUM sits at its full-scale level. Elevel copies it onto the unit drains.
Xcore vdd 0 0 iref vgu sum cd vbn vcas vcas shirova_core
Iarray sum 0 255u
Vpin cd 0 1.2
Elevel level 0 sum 0 1

.control
* Mismatch is switched on here because signoff sets MC_MM_SWITCH to 0 after the deck's own lines.
* The draw follows the run's seed option, which reset keeps, so it is fixed.
alterparam MC_MM_SWITCH=1
reset
op
let sum_v = v(sum)
print sum_v

* unit currents, indexed by their probes
let currents = vector(64)
let index = 0
while index < 64
  let currents[index] = i(vprobe{$&index})
  let index = index + 1
end
let unit = vector(64)
setscale unit
wrdata unit_mismatch.dat currents
.endc
