* Shirova core alone: gain-chain loop gain by Tian's two injections at VCAS

.param code=255 pin_high=0 iref=8u

.include iref.inc

Vdd vdd 0 {vdd}
Xcore vdd 0 0 iref vgu sum cd vbn vcas vcasg shirova_core

* the array's units as a bench sink, the pin's level straight at the cascode drain
Isum sum 0 {code*iref/8}
Vpin cd 0 {0.7 + pin_high*(vdd - 0.9)}

* probe between stage 3 and the cascode gate
Vprobe vcasg vcas dc 0 ac 1
Iprobe 0 vcas dc 0 ac 0

.control
save v(vcas) v(vcasg) i(vprobe) v(sum)
op
let sum_v = v(sum)
print sum_v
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
