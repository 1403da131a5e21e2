v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Shirova code-0 park} 0 -720 0 0 0.5 0.5 {}
C {devices/iopin.sym} 0 -600 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 -570 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 0 -540 0 0 {name=p3 lab=VBN}
C {devices/ipin.sym} 0 -510 0 0 {name=p4 lab=ZERO}
C {devices/iopin.sym} 0 -480 0 0 {name=p5 lab=SUM}
C {devices/iopin.sym} 0 -450 0 0 {name=p6 lab=CD}
C {devices/iopin.sym} 0 -420 0 0 {name=p7 lab=IOUT}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=ZI
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 780 100 0 0 {name=l118 lab=ZERO}
C {devices/lab_pin.sym} 820 70 0 1 {name=l119 lab=ZEROB}
C {devices/lab_pin.sym} 820 130 0 1 {name=l120 lab=VSS}
C {devices/lab_pin.sym} 820 100 0 1 {name=l121 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1040 100 0 0 {name=ZP
L=0.15
W=0.84
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 100 0 0 {name=l122 lab=ZERO}
C {devices/lab_pin.sym} 1060 70 0 1 {name=l123 lab=VDD}
C {devices/lab_pin.sym} 1060 130 0 1 {name=l124 lab=ZEROB}
C {devices/lab_pin.sym} 1060 100 0 1 {name=l125 lab=VDD}
T {ZI and ZP invert ZERO.} 720 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1520 100 0 0 {name=KU
L=4
W=64
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1500 100 0 0 {name=l126 lab=VBN}
C {devices/lab_pin.sym} 1540 70 0 1 {name=l127 lab=KD}
C {devices/lab_pin.sym} 1540 130 0 1 {name=l128 lab=VSS}
C {devices/lab_pin.sym} 1540 100 0 1 {name=l129 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1760 100 0 0 {name=KS
L=0.15
W=8
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1740 100 0 0 {name=l130 lab=ZERO}
C {devices/lab_pin.sym} 1780 70 0 1 {name=l131 lab=SUM}
C {devices/lab_pin.sym} 1780 130 0 1 {name=l132 lab=KD}
C {devices/lab_pin.sym} 1780 100 0 1 {name=l133 lab=VSS}
T {At code 0, KU and KS sink 32 uA from SUM.
The loop then stays near its operating point
and the first code after 0 is a small-signal
step.} 1440 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 100 0 0 {name=PK
L=0.15
W=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2220 100 0 0 {name=l134 lab=ZERO}
C {devices/lab_pin.sym} 2260 70 0 1 {name=l135 lab=VDD}
C {devices/lab_pin.sym} 2260 130 0 1 {name=l136 lab=CD}
C {devices/lab_pin.sym} 2260 100 0 1 {name=l137 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2480 100 0 0 {name=TN
L=0.15
W=40
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2460 100 0 0 {name=l138 lab=ZEROB}
C {devices/lab_pin.sym} 2500 70 0 1 {name=l139 lab=IOUT}
C {devices/lab_pin.sym} 2500 130 0 1 {name=l140 lab=CD}
C {devices/lab_pin.sym} 2500 100 0 1 {name=l141 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2720 100 0 0 {name=TP
L=0.15
W=40
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2700 100 0 0 {name=l142 lab=ZERO}
C {devices/lab_pin.sym} 2740 70 0 1 {name=l143 lab=CD}
C {devices/lab_pin.sym} 2740 130 0 1 {name=l144 lab=IOUT}
C {devices/lab_pin.sym} 2740 100 0 1 {name=l145 lab=VDD}
T {At code 0, PK feeds the keep-alive current into the
drain of OC from VDD while TN and TP isolate IOUT,
so code 0 sinks nothing. TN and TP form a transmission
gate because the pin spans 0.7 V to VDD - 0.2 V.} 2160 200 0 0 0.2 0.2 {}
