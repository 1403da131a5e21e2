* Shirova array alone at code 255: group currents and the rise of VSSC over VSS

.param iref=8u level=1.0
.csparam supply={vdd}
.csparam iref={iref}

Vdd vdd 0 {vdd}

* Eight units as a diode take IREF into VSSC, as the reference does, and set VGU for 1 uA a unit
Iref vdd vgu {iref}
Xref0 vgu vgu vssc 0 sky130_fd_pr__nfet_01v8 L=6 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=1 m=1
Xref1 vgu vgu vssc 0 sky130_fd_pr__nfet_01v8 L=6 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=1 m=1
Xref2 vgu vgu vssc 0 sky130_fd_pr__nfet_01v8 L=6 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=1 m=1
Xref3 vgu vgu vssc 0 sky130_fd_pr__nfet_01v8 L=6 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=1 m=1
Xref4 vgu vgu vssc 0 sky130_fd_pr__nfet_01v8 L=6 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=1 m=1
Xref5 vgu vgu vssc 0 sky130_fd_pr__nfet_01v8 L=6 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=1 m=1
Xref6 vgu vgu vssc 0 sky130_fd_pr__nfet_01v8 L=6 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=1 m=1
Xref7 vgu vgu vssc 0 sky130_fd_pr__nfet_01v8 L=6 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=1 m=1

* SUM and DUMP held near their levels in the DAC, every group steered to SUM
Vsum sum 0 {level}
Vdump dump 0 {level}
Xdut 0 vssc vgu sum dump on0 on1 on2 on3 on4 on5 on6 on7 on8 on9 on10 on11 on12 on13 on14 on15 on16 on17 on18
+ off0 off1 off2 off3 off4 off5 off6 off7 off8 off9 off10 off11 off12 off13 off14 off15 off16 off17 off18
+ shirova_array
Von0 on0 0 {vdd}
Von1 on1 0 {vdd}
Von2 on2 0 {vdd}
Von3 on3 0 {vdd}
Von4 on4 0 {vdd}
Von5 on5 0 {vdd}
Von6 on6 0 {vdd}
Von7 on7 0 {vdd}
Von8 on8 0 {vdd}
Von9 on9 0 {vdd}
Von10 on10 0 {vdd}
Von11 on11 0 {vdd}
Von12 on12 0 {vdd}
Von13 on13 0 {vdd}
Von14 on14 0 {vdd}
Von15 on15 0 {vdd}
Von16 on16 0 {vdd}
Von17 on17 0 {vdd}
Von18 on18 0 {vdd}
Voff0 off0 0 0
Voff1 off1 0 0
Voff2 off2 0 0
Voff3 off3 0 0
Voff4 off4 0 0
Voff5 off5 0 0
Voff6 off6 0 0
Voff7 off7 0 0
Voff8 off8 0 0
Voff9 off9 0 0
Voff10 off10 0 0
Voff11 off11 0 0
Voff12 off12 0 0
Voff13 off13 0 0
Voff14 off14 0 0
Voff15 off15 0 0
Voff16 off16 0 0
Voff17 off17 0 0
Voff18 off18 0 0

* VSSC rises by tens of uV, so node voltages must settle far below the default vntol
.options reltol=1e-7 abstol=1e-15 vntol=1e-12 klu

.control
set numdgt=15
save v(vssc) i(vsum) i(vdump)

* code 255
op
let vssc_rise_mv = 1000*v(vssc)
let total_ua = -1e6*i(vsum)
print vssc_rise_mv total_ua
set base = $curplot
let vssc_rise = vector(19)*0 + v(vssc)
let iref_into_vssc = vector(19)*0 + $&iref

* each group alone steered to DUMP, where its current is read
let currents = vector(19)
foreach group 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18
  alter von$group dc=0
  alter voff$group dc=$&supply
  op
  let {$base}.currents[$group] = -i(vdump)
  alter von$group dc=$&supply
  alter voff$group dc=0
end

setplot $base
let group = vector(19)
setscale group
wrdata array_dc.dat currents vssc_rise iref_into_vssc
.endc
