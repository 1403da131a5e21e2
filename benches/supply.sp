* Shirova whole circuit with the logic: VDD current at code 255, IOUT held at 1.2 V

.param iref=8u
.include ../spice/shirova.spice
.include ../spice/shirova_analog.spice
.include supply_codes.inc
.include iref.inc

Xdut vdd 0 iref iout clk rst en code0 code1 code2 code3 code4 code5 code6 code7 shirova

Vpin iout 0 1.2

.options klu
.control
save i(vdd)
tran 2n $&tstop
meas tran idd_avg avg i(vdd) from=$&edge2 to=$&edge3
let idd_ua = -idd_avg*1e6
print idd_ua
.endc
