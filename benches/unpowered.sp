* Shirova pin current with VDD at 0 V, IOUT held at 0.7, 1.2 and 1.9 V

.include ../spice/shirova_analog.spice

* supply, register lines and ZERO all at 0 V, no reference current
Vdd vdd 0 0
Voff off 0 0

* EN, the 19 lines, ZERO and SLEEP at 0 V; READY is the power cell's output
Xdut vdd 0 iref iout off ready off off off off off off off off off off off off off off off off off off off off off
+ vcas vcas shirova_analog

Vpin iout 0 0.7

* Currents run from pA to mA, hence abstol as in the fullscale bench. Nodes held only by leakage
* do not settle to its reltol of 1e-7 or vntol of 1e-10, so those two are looser here.
.options reltol=1e-6 abstol=1e-15 vntol=1e-7 klu

.control
set numdgt=6
save i(vpin)

* ngspice would end a failed operating point with a transient and go on, so that fallback is off
optran 1 1 1 0 10u 0

* The steps between the three points are only there to carry the solution along, and a sweep
* that stops early leaves a short vector, whose indices past the end would read its last point.
dc vpin 0.7 1.9 0.1
let sunk = -1e6*i(vpin)
if length(sunk) eq 13
  let pin_0v7_ua = sunk[0]
  let pin_1v2_ua = sunk[5]
  let pin_1v9_ua = sunk[12]
  print pin_0v7_ua pin_1v2_ua pin_1v9_ua

  * largest magnitude of the three
  let larger = (abs(pin_0v7_ua) + abs(pin_1v2_ua) + abs(abs(pin_0v7_ua) - abs(pin_1v2_ua)))/2
  let unpowered_ua = (larger + abs(pin_1v9_ua) + abs(larger - abs(pin_1v9_ua)))/2
  print unpowered_ua
else
  echo unpowered: the sweep stopped before 1.9 V
end
.endc
