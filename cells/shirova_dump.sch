v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Shirova dump follower} 0 -720 0 0 0.5 0.5 {}
C {devices/iopin.sym} 0 -600 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 -570 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 0 -540 0 0 {name=p3 lab=VGU}
C {devices/iopin.sym} 0 -510 0 0 {name=p4 lab=DUMP}
C {sky130_fd_pr/nfet_01v8.sym} 200 -40 0 0 {name=MN5
L=6
W=40
nf=5
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 180 -40 0 0 {name=l1 lab=VGU}
C {devices/lab_pin.sym} 220 -70 0 1 {name=l2 lab=PB}
C {devices/lab_pin.sym} 220 -10 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 220 -40 0 1 {name=l4 lab=VSS}
T {MN5 is a 5-unit copy of the array unit
(W = 8, L = 6) that draws 5 uA from VGU
for the gate reference. Its five unit fingers
are drawn between MB's, two rows of eight.} 80 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -400 0 0 {name=MPD
L=2
W=8
nf=2
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l5 lab=PB}
C {devices/lab_pin.sym} 220 -430 0 1 {name=l6 lab=VDD}
C {devices/lab_pin.sym} 220 -370 0 1 {name=l7 lab=PB}
C {devices/lab_pin.sym} 220 -400 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 500 -400 0 0 {name=MPM
L=2
W=8
nf=2
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 480 -400 0 0 {name=l9 lab=PB}
C {devices/lab_pin.sym} 520 -430 0 1 {name=l10 lab=VDD}
C {devices/lab_pin.sym} 520 -370 0 1 {name=l11 lab=NG}
C {devices/lab_pin.sym} 520 -400 0 1 {name=l12 lab=VDD}
T {MPD and MPM mirror the 5 uA 1:1. L = 2 gives output
resistance, and W = 8 keeps the overdrive small because
NG comes within 0.35 V of VDD at ss, 1.7 V, -40 C.
Two fingers each, drawn MPD MPM MPM MPD about one centre.} 80 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -240 0 0 {name=MR
L=0.5
W=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 480 -240 0 0 {name=l13 lab=NG}
C {devices/lab_pin.sym} 520 -270 0 1 {name=l14 lab=NG}
C {devices/lab_pin.sym} 520 -210 0 1 {name=l15 lab=NL}
C {devices/lab_pin.sym} 520 -240 0 1 {name=l16 lab=VSS}
T {MR is one finger of the follower, so at 5 uA it runs at
the follower's density at full dump current (255 + 10 uA).
Its body is at VSS like the follower's.} 610 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -80 0 0 {name=ML
L=1
W=25
nf=5
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 480 -80 0 0 {name=l17 lab=NL}
C {devices/lab_pin.sym} 520 -110 0 1 {name=l18 lab=NL}
C {devices/lab_pin.sym} 520 -50 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 520 -80 0 1 {name=l20 lab=VSS}
T {ML runs at 0.2 uA/um with L = 1, the density of the gain
chain's lvt input device (W = 10, L = 1 at 2 uA), so NL sits
at the summing node's level over corners. Five fingers of
5 um keep it as tall as the follower's row.} 610 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -240 0 0 {name=MF
L=0.5
W=212
nf=53
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1080 -240 0 0 {name=l21 lab=NG}
C {devices/lab_pin.sym} 1120 -270 0 1 {name=l22 lab=VDD}
C {devices/lab_pin.sym} 1120 -210 0 1 {name=l23 lab=DUMP}
C {devices/lab_pin.sym} 1120 -240 0 1 {name=l24 lab=VSS}
T {MF has 53 fingers equal to MR, so DUMP equals NL at 265 uA
(code 0). W = 212 rather than 53 keeps it nearer weak inversion,
which holds DUMP within 0.16 V of NL at 10 uA (ff, 1.9 V, 125 C).} 1220 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -40 0 0 {name=MB
L=6
W=80
nf=10
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1080 -40 0 0 {name=l25 lab=VGU}
C {devices/lab_pin.sym} 1120 -70 0 1 {name=l26 lab=DUMP}
C {devices/lab_pin.sym} 1120 -10 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 1120 -40 0 1 {name=l28 lab=VSS}
T {MB is a 10-unit copy from VGU. Its 10 uA
keeps the follower on at code 255. Ten unit
fingers, interdigitated with MN5's.} 1220 -60 0 0 0.2 0.2 {}
