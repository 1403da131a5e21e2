* Shirova park cell alone: break-before-make of the pin's gate and the pull-up on both edges of ZERO

* ZERO has the line bridge's 1 ns edges and the array's current on SUM moves with it (16 uA at the
* nonzero code). The output cascode is a copy of the core's, with its gate from a diode copy that
* holds SUM at the bench level at the keep-alive current. VBN comes from a copy of the core's bias
* diode at 2 uA, and the pin is held at 1.2 V.
.param level=0.45 icode=16u

Vdd vdd 0 {vdd}
Vzero zero 0 PWL(0 0 20n 0 21n {vdd} 120n {vdd} 121n 0 220n 0)
Icode sum 0 PWL(0 {icode} 20n {icode} 21n 0 120n 0 121n {icode})
Vpin iout 0 1.2
Xdut vdd 0 vbn zero sum cd iout shirova_park

Ibias vdd vbn 2u
XBND vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
XOC cd vcas sum 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=200 nf=4 ad=29 as=43.5 pd=201.16 ps=301.74 nrd=0.00145 nrs=0.00145 sa=0 sb=0 sd=0 mult=1 m=1
Vlevel bench_sum 0 {level}
Icas vdd vcas 32u
XOCR vcas vcas bench_sum 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=200 nf=4 ad=29 as=43.5 pd=201.16 ps=301.74 nrd=0.00145 nrs=0.00145 sa=0 sb=0 sd=0 mult=1 m=1

.control
save v(zero) v(xdut.ngate) v(xdut.pull) v(cd) v(iout) v(vdd) i(vpin)
tran 10p 220n
wrdata park_edges.dat v(zero) v(xdut.ngate) v(xdut.pull) v(cd) v(iout) v(vdd) i(vpin)
.endc
