* Shirova dump follower alone: DUMP against the summing node's level over every dumped current

* A unit-sized diode at 1 uA gives VGU, and an lvt diode at the gain chain's first-stage size and
* current gives the level that SUM holds. The sink on DUMP stands in for the units steered to it,
* 1 uA at code 254 to 255 uA at code 0.
.param iunit=1u

Vdd vdd 0 {vdd}
Xdut vdd 0 vgu dump shirova_dump

Iunit vdd vgu {iunit}
XMU vgu vgu 0 0 sky130_fd_pr__nfet_01v8 L=6 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=1 m=1
Istage vdd sum {2*iunit}
XMS sum sum 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
Idump dump 0 1u

.control
save v(dump) v(sum)
dc idump 1u 255u 1u
wrdata dump_level.dat v(dump) v(sum)
.endc
