* Shirova whole circuit with the logic: every exit from code 0 into the bench load

.param iref=8u
.include ../spice/shirova.spice
.include ../spice/shirova_analog.spice
.include exits_codes.inc
.include iref.inc

Xdut vdd 0 iref iout clk rst en code0 code1 code2 code3 code4 code5 code6 code7 shirova

* bench load
Vreturn return 0 1.5
Rload return load 3k
Cload load 0 10p
Vmeas load iout 0

.options method=gear klu
.control
save i(vmeas)
tran 1n $&tstop
wrdata exits.dat i(vmeas)
.endc
