* Shirova gain-chain loop gain by Tian's two injections at VCAS

.param code=255 pin_high=0 iref=8u

.include ../spice/shirova_analog.spice
.include lines.inc
.include iref.inc

Vdd vdd 0 {vdd}
Xdut vdd 0 iref iout en ready l0 l1 l2 l3 l4 l5 l6 l7 l8 l9 l10 l11 l12 l13 l14 l15 l16 l17 l18 zero
+ sleep vcas vcasg shirova_analog

* bench load, returned so that the pin sits at the window's end at this code
Vreturn return 0 {0.7 + pin_high*(vdd - 0.9) + 3k*code*iref/8}
Rload return iout 3k
Cload iout 0 10p

* probe between stage 3 and the cascode gate
Vprobe vcasg vcas dc 0 ac 1
Iprobe 0 vcas dc 0 ac 0

.options klu
.control
save v(vcas) v(vcasg) i(vprobe) v(iout)
op
let pin_v = v(iout)
print pin_v
ac dec 40 1 1g
let tv = -v(vcas)/v(vcasg)
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 40 1 1g
let into_load = -i(vprobe)
let ti = (1 - into_load)/into_load
let tv2 = ac1.tv
let loop_gain = (tv2*ti - 1)/(tv2 + ti + 2)
wrdata loop.dat loop_gain
.endc
