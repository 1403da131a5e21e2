* Shirova power-up from a supply ramp, with IREF applied before or after VDD

* iref_lead is the time by which IREF leads the VDD ramp; a negative lead applies it after VDD
.param iref=8u iref_lead=25u
.param vdd_start={max(iref_lead, 0)}
.param iref_on={max(-iref_lead, 0)}
.csparam stop={max(iref_lead, 0) + 30u}
.include ../spice/shirova.spice
.include ../spice/shirova_analog.spice

Vdd vdd 0 PWL(0 0 {vdd_start} 0 {vdd_start + 2u} {vdd})

* IREF from a supply of its own, with compliance up to that supply
* The default lead of 25 us lets IREF charge VGU to the top of its compliance while VDD is still at
* 0 V, the worst case of IREF first. A compliance up to VDD would hold IREF off until VDD had passed
* the pin, which is the same as IREF with VDD.
Vreference reference_supply 0 PWL(0 0 50n {vdd})
Venable enable 0 PWL(0 0 {iref_on} 0 {iref_on + 100n} 1)
Biref reference_supply iref I = {iref}*v(enable)*(1-exp(-max(v(reference_supply,iref),0)/0.025))

* EN tied high, so it rises with VDD; code 255 from the start, which the register loads on the first
* edge after reset once READY has woken it
Ven en_source 0 PWL(0 0 {vdd_start} 0 {vdd_start + 2u} {vdd})
Ren en_source en 1k
Vclk clk_source 0 PULSE(0 {vdd} {vdd_start + 1.5u} 2n 2n 498n 1u)
Vrst rst_source 0 PWL(0 0 {vdd_start + 1u} 0 {vdd_start + 1.002u} {vdd})
Vcode code_source 0 PWL(0 0 {vdd_start} 0 {vdd_start + 2u} {vdd})
Rclk clk_source clk 1k
Rrst rst_source rst 1k
Rcode0 code_source code0 1k
Rcode1 code_source code1 1k
Rcode2 code_source code2 1k
Rcode3 code_source code3 1k
Rcode4 code_source code4 1k
Rcode5 code_source code5 1k
Rcode6 code_source code6 1k
Rcode7 code_source code7 1k
Xdut vdd 0 iref iout clk rst en code0 code1 code2 code3 code4 code5 code6 code7 shirova

Vpin iout 0 1.2

.options method=gear klu
.control
save i(vpin) v(vdd) v(iref) @biref[i] v(xdut.xanalog.vgu)
tran 2n $&stop
let sunk = -i(vpin)
let reference_ua = 1e6*@biref[i]
meas tran vdd_at_iref_v find v(vdd) when reference_ua=7.2 cross=1
meas tran pin_at_vdd_0v1_v find v(iref) when v(vdd)=0.1 cross=1
wrdata powerup.dat sunk v(vdd) v(xdut.xanalog.vgu)
.endc
