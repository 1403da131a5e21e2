* Shirova analog cells in power-down: supply current and pin leakage with EN low, and the pin's leakage at code 0 awake

* The register's lines are sources at code 0, with SLEEP high for power-down, CLK stopped and every input static, so
* the register's own current is left out. IREF stays at 8 uA, sunk by the power-down switch.
.param code=0 iref=8u
.csparam vtop={vdd-0.2}
.csparam supply={vdd}

.include ../spice/shirova_analog.spice
.include lines.inc
.include iref.inc

Vdd vdd 0 {vdd}
Vpin iout 0 {vdd-0.2}
Xdut vdd 0 iref iout en ready l0 l1 l2 l3 l4 l5 l6 l7 l8 l9 l10 l11 l12 l13 l14 l15 l16 l17 l18 zero
+ sleep vcas vcas shirova_analog

* leakage is pA against a 1 uA bias elsewhere, so the solution must converge far below the defaults
.options reltol=1e-6 abstol=1e-15 vntol=1e-9 method=gear klu

.control
set numdgt=10
save i(vdd) i(vpin) v(iref) v(xdut.vgu) v(vcas) v(ready)
alter vsleep dc = $&supply
alter venable dc = 0

* the pin at the top of its window: supply and leakage, averaged over the last 10 us of 20 us
tran 20n 20u
meas tran idd_avg avg i(vdd) from=10u to=20u
meas tran ipin_high avg i(vpin) from=10u to=20u
let pd_supply_ua = abs(idd_avg)*1e6
let leakage_high_na = abs(ipin_high)*1e9
let iref_v = v(iref)[length(v(iref)) - 1]
let vgu_v = v(xdut.vgu)[length(v(iref)) - 1]
let vcas_v = v(vcas)[length(v(iref)) - 1]
let ready_v = v(ready)[length(v(iref)) - 1]
print pd_supply_ua leakage_high_na iref_v vgu_v vcas_v ready_v

* the pin at the bottom of its window
alter vpin dc = 0.7
tran 20n 20u
meas tran ipin_low avg i(vpin) from=10u to=20u
let leakage_low_na = abs(ipin_low)*1e9
let pd_leakage_na = tran1.leakage_high_na
if leakage_low_na > pd_leakage_na
  let pd_leakage_na = leakage_low_na
end
print leakage_low_na pd_leakage_na

* awake at code 0, where the keep-alive runs and the pin's gate is open, at both ends of the window
alter vsleep dc = 0
alter venable dc = $&supply
tran 20n 20u
meas tran ipin_code0_low avg i(vpin) from=10u to=20u
let code0_leakage_low_na = abs(ipin_code0_low)*1e9
print code0_leakage_low_na
alter vpin dc = $&vtop
tran 20n 20u
meas tran ipin_code0_high avg i(vpin) from=10u to=20u
let code0_leakage_high_na = abs(ipin_code0_high)*1e9
print code0_leakage_high_na
.endc
