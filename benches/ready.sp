* Shirova power cell alone: supply detector, READY timing, clamps and supply current

* Seven copies of the cell run side by side in one transient, each with its own supply.
* ready_post.py holds the same timeline (the slow fall starts at 20 us, EN falls at 100 us and
* rises at 150 us, and averages run from 300 to 500 us).
.param iref=8u

* IREF's own supply, up before any VDD
Vreference reference 0 {vdd}

* slow rise, 0 to VDD in 500 us, EN tied to VDD through 1 kOhm
Vdd_rise vdd_rise 0 PWL(0 0 500u {vdd})
Ren_rise vdd_rise en_rise 1k
Vsleep sleep_high 0 {vdd}
Xrise vdd_rise 0 en_rise ready_rise sleep_high 0 0 0 shirova_power

* slow fall from VDD to 0 in 500 us
Vdd_fall vdd_fall 0 PWL(0 0 2u {vdd} 20u {vdd} 520u 0)
Ren_fall vdd_fall en_fall 1k
Xfall vdd_fall 0 en_fall ready_fall sleep_high 0 0 0 shirova_power

* 2 us ramp at 10 us with IREF there first, the core's gate line and a pushed VCAS
* Rjoin stands in for the core's metal join of IREF and VGU. The VCAS source stands in for
* stage 3's load and the boost, which take their current from VDD.
Vdd_fast vdd_fast 0 PWL(0 0 10u 0 12u {vdd})
Ren_fast vdd_fast en_fast 1k
Biref_fast reference iref_fast I = {iref}*(1-exp(-max(v(reference,iref_fast),0)/0.025))
Rjoin_fast iref_fast vgu_fast 1
Cvgu_fast vgu_fast 0 100p
Bvcas_fast vdd_fast vcas_fast I = 70u*(1-exp(-max(v(vdd_fast,vcas_fast),0)/0.05))
Xfast vdd_fast 0 en_fast ready_fast sleep_high iref_fast vgu_fast vcas_fast shirova_power

* EN falls at 100 us and rises at 150 us, 2 ns edges, with VDD up
Vdd_enable vdd_enable 0 PWL(0 0 2u {vdd})
Ven_enable en_source 0 PWL(0 0 2u {vdd} 100u {vdd} 100.002u 0 150u 0 150.002u {vdd})
Ren_enable en_source en_enable 1k
Xenable vdd_enable 0 en_enable ready_enable 0 0 0 0 shirova_power

* clamps on by SLEEP, against 8 uA into IREF and 70 uA into VCAS
Vdd_clamp vdd_clamp 0 PWL(0 0 2u {vdd})
Ren_clamp vdd_clamp en_clamp 1k
Biref_clamp reference iref_clamp I = {iref}*(1-exp(-max(v(reference,iref_clamp),0)/0.025))
Cvgu_clamp vgu_clamp 0 100p
Bvcas_clamp vdd_clamp vcas_clamp I = 70u*(1-exp(-max(v(vdd_clamp,vcas_clamp),0)/0.05))
Xclamp vdd_clamp 0 en_clamp ready_clamp sleep_high iref_clamp vgu_clamp vcas_clamp shirova_power

* awake: EN from its own source, so Vdd_awake carries the cell's current alone
* IREF and VGU sit at about the reference's gate voltage, so their sources take the clamps' leakage.
Vdd_awake vdd_awake 0 PWL(0 0 2u {vdd})
Ven_awake en_awake_source 0 PWL(0 0 2u {vdd})
Ren_awake en_awake_source en_awake 1k
Viref_awake iref_awake 0 0.8
Vvgu_awake vgu_awake 0 0.8
Vvcas_awake vcas_awake 0 1.0
Xawake vdd_awake 0 en_awake ready_awake 0 iref_awake vgu_awake vcas_awake shirova_power

* asleep: EN low, SLEEP high as the register holds it, 8 uA into IREF
Vdd_asleep vdd_asleep 0 PWL(0 0 2u {vdd})
Biref_asleep reference iref_asleep I = {iref}*(1-exp(-max(v(reference,iref_asleep),0)/0.025))
Cvgu_asleep vgu_asleep 0 100p
Cvcas_asleep vcas_asleep 0 1p
Xasleep vdd_asleep 0 0 ready_asleep sleep_high iref_asleep vgu_asleep vcas_asleep shirova_power

* The supply currents are a few nA, so abstol is set well under them.
.options method=gear abstol=1e-14 reltol=1e-4
.control
save v(vdd_rise) v(ready_rise) v(vdd_fall) v(ready_fall) v(vdd_fast) v(ready_fast) v(vgu_fast)
+ v(en_enable) v(ready_enable) v(iref_clamp) v(vcas_clamp) v(ready_awake) v(ready_asleep)
+ i(vdd_awake) i(viref_awake) i(vvgu_awake) i(vdd_asleep)
tran 100n 520u
let awake_supply = -i(vdd_awake)
let awake_leakage = -i(viref_awake) - i(vvgu_awake)
let asleep_supply = -i(vdd_asleep)
wrdata ready.dat v(vdd_rise) v(ready_rise) v(vdd_fall) v(ready_fall) v(vdd_fast) v(ready_fast)
+ v(vgu_fast) v(en_enable) v(ready_enable) v(iref_clamp) v(vcas_clamp) v(ready_awake)
+ awake_supply awake_leakage v(ready_asleep) asleep_supply
.endc
