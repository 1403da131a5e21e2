* Shirova switch driver alone: ON and OFF on both edges of IN, each into one switch gate of the array

* IN has the line bridge's 1 ns edges. Each output drives a segment switch (W = 8, L = 0.15) with
* its wire, its source on a group node that carries the segment's 16 uA.
.param level=0.45

Vdd vdd 0 {vdd}
Vin in 0 PWL(0 0 5n 0 6n {vdd} 25n {vdd} 26n 0 45n 0)
Xdut vdd 0 in on off shirova_driver

Vsum sum 0 {level}
Vdump dump 0 {level}
XMON sum on group 0 sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=1 m=1
XMOFF dump off group 0 sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=1 m=1
Igroup group 0 16u
Cwire_on on 0 10f
Cwire_off off 0 10f

.control
save v(in) v(on) v(off) v(vdd)
tran 5p 45n
wrdata driver_edge.dat v(in) v(on) v(off) v(vdd)
.endc
