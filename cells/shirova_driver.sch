v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Shirova switch driver} 0 -520 0 0 0.5 0.5 {}
N 240 -330 240 -300 {lab=INB}
N 240 -300 240 -270 {lab=INB}
N 200 -360 200 -300 {lab=IN}
N 200 -300 200 -240 {lab=IN}
N 120 -300 200 -300 {lab=IN}
N 240 -300 300 -300 {lab=INB}
N 640 -330 640 -300 {lab=ON}
N 640 -300 640 -270 {lab=ON}
N 600 -360 600 -300 {lab=INB}
N 600 -300 600 -240 {lab=INB}
N 520 -300 600 -300 {lab=INB}
N 640 -300 700 -300 {lab=ON}
N 640 70 640 100 {lab=OFF}
N 640 100 640 130 {lab=OFF}
N 600 40 600 100 {lab=INT}
N 600 100 600 160 {lab=INT}
N 520 100 600 100 {lab=INT}
N 640 100 700 100 {lab=OFF}
C {devices/iopin.sym} 0 -440 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 -410 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 120 -300 0 0 {name=p3 lab=IN}
C {devices/opin.sym} 700 -300 0 0 {name=p4 lab=ON}
C {devices/opin.sym} 700 100 0 0 {name=p5 lab=OFF}
C {devices/lab_pin.sym} 300 -300 0 1 {name=l21 lab=INB}
C {devices/lab_pin.sym} 520 -300 0 0 {name=l22 lab=INB}
C {devices/lab_pin.sym} 520 100 0 0 {name=l23 lab=INT}
C {sky130_fd_pr/pfet_01v8.sym} 220 -360 0 0 {name=MP1
L=0.15
W=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 240 -390 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 240 -360 0 1 {name=l2 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 220 -240 0 0 {name=MN1
L=0.15
W=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 240 -210 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 240 -240 0 1 {name=l4 lab=VSS}
T {MP1 and MN1 are a small balanced inverter,
so the register line sees little load.} 120 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 220 40 0 0 {name=MN2
L=0.15
W=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 200 40 0 0 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 240 10 0 1 {name=l6 lab=IN}
C {devices/lab_pin.sym} 240 70 0 1 {name=l7 lab=INT}
C {devices/lab_pin.sym} 240 40 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 220 160 0 0 {name=MP2
L=0.15
W=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 200 160 0 0 {name=l9 lab=VSS}
C {devices/lab_pin.sym} 240 130 0 1 {name=l10 lab=IN}
C {devices/lab_pin.sym} 240 190 0 1 {name=l11 lab=INT}
C {devices/lab_pin.sym} 240 160 0 1 {name=l12 lab=VDD}
T {MN2 and MP2 form an always-on pass gate sized
like the input inverter, so INT lags IN by about
one inverter delay and the two paths match.} 120 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 -360 0 0 {name=MP3
L=0.25
W=3.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 -390 0 1 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 640 -360 0 1 {name=l14 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 620 -240 0 0 {name=MN3
L=0.5
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 -210 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 640 -240 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 620 40 0 0 {name=MP4
L=0.25
W=3.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 10 0 1 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 640 40 0 1 {name=l18 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 620 160 0 0 {name=MN4
L=0.5
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 190 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 640 160 0 1 {name=l20 lab=VSS}
T {MP3 and MP4 are strong pull-ups that charge one switch
gate (W = 8, L = 0.15) and 10 fF of wire in about 0.2 ns.
L = 0.25 rather than the minimum: in power-down every
driver holds MP3 off with VDD across it, and a 0.15 um
PMOS leaks about 0.2 uA/um at ff, 125 C against 30 pA/um
at 0.25 um. W = 3.5 keeps the drive of W = 2 at 0.15 um.} 760 -400 0 0 0.2 0.2 {}
T {MN3 and MN4 are weak pull-downs (W = 0.42, L = 0.5),
so a falling output lags the rising one and ON and OFF
cross above 0.75 VDD. One switch of the pair is then
always on while they swap.} 760 -200 0 0 0.2 0.2 {}
