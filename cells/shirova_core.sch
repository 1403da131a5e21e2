v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Shirova core} 0 -720 0 0 0.5 0.5 {}
C {devices/iopin.sym} 0 -600 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 -570 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} 0 -540 0 0 {name=p3 lab=VSSC}
C {devices/ipin.sym} 0 -510 0 0 {name=p4 lab=IREF}
C {devices/opin.sym} 0 -480 0 0 {name=p5 lab=VGU}
C {devices/iopin.sym} 0 -450 0 0 {name=p6 lab=SUM}
C {devices/iopin.sym} 0 -420 0 0 {name=p7 lab=CD}
C {devices/iopin.sym} 0 -390 0 0 {name=p8 lab=VBN}
T {VCAS and VCASG are joined one level up. The loop bench breaks the gain loop between them.} 60 -350 0 0 0.2 0.2 {}
C {devices/iopin.sym} 0 -360 0 0 {name=p9 lab=VCAS}
C {devices/iopin.sym} 0 -330 0 0 {name=p10 lab=VCASG}
C {sky130_fd_pr/res_generic_m4.sym} 200 -200 0 0 {name=RJOIN
W=1
L=1
model=res_generic_m4
mult=1}
C {devices/lab_pin.sym} 200 -170 0 1 {name=l1 lab=IREF}
C {devices/lab_pin.sym} 200 -230 0 1 {name=l2 lab=VGU}
T {IREF and VGU are one metal4 wire.
RJOIN is one square of it (W = L = 1)
under the kit's resistor marker, so
the pin and the array's gate line
keep their own names.} 120 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 -200 0 0 {name=R1
L=6
W=8
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 660 -200 0 0 {name=l3 lab=VGU}
C {devices/lab_pin.sym} 700 -230 0 1 {name=l4 lab=RD}
C {devices/lab_pin.sym} 700 -170 0 1 {name=l5 lab=VSSC}
C {devices/lab_pin.sym} 700 -200 0 1 {name=l6 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 880 -200 0 0 {name=R2
L=6
W=8
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 860 -200 0 0 {name=l7 lab=VGU}
C {devices/lab_pin.sym} 900 -230 0 1 {name=l8 lab=RD}
C {devices/lab_pin.sym} 900 -170 0 1 {name=l9 lab=VSSC}
C {devices/lab_pin.sym} 900 -200 0 1 {name=l10 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1080 -200 0 0 {name=R3
L=6
W=8
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 -200 0 0 {name=l11 lab=VGU}
C {devices/lab_pin.sym} 1100 -230 0 1 {name=l12 lab=RD}
C {devices/lab_pin.sym} 1100 -170 0 1 {name=l13 lab=VSSC}
C {devices/lab_pin.sym} 1100 -200 0 1 {name=l14 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1280 -200 0 0 {name=R4
L=6
W=8
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1260 -200 0 0 {name=l15 lab=VGU}
C {devices/lab_pin.sym} 1300 -230 0 1 {name=l16 lab=RD}
C {devices/lab_pin.sym} 1300 -170 0 1 {name=l17 lab=VSSC}
C {devices/lab_pin.sym} 1300 -200 0 1 {name=l18 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1480 -200 0 0 {name=R5
L=6
W=8
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1460 -200 0 0 {name=l19 lab=VGU}
C {devices/lab_pin.sym} 1500 -230 0 1 {name=l20 lab=RD}
C {devices/lab_pin.sym} 1500 -170 0 1 {name=l21 lab=VSSC}
C {devices/lab_pin.sym} 1500 -200 0 1 {name=l22 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1680 -200 0 0 {name=R6
L=6
W=8
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1660 -200 0 0 {name=l23 lab=VGU}
C {devices/lab_pin.sym} 1700 -230 0 1 {name=l24 lab=RD}
C {devices/lab_pin.sym} 1700 -170 0 1 {name=l25 lab=VSSC}
C {devices/lab_pin.sym} 1700 -200 0 1 {name=l26 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1880 -200 0 0 {name=R7
L=6
W=8
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1860 -200 0 0 {name=l27 lab=VGU}
C {devices/lab_pin.sym} 1900 -230 0 1 {name=l28 lab=RD}
C {devices/lab_pin.sym} 1900 -170 0 1 {name=l29 lab=VSSC}
C {devices/lab_pin.sym} 1900 -200 0 1 {name=l30 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2080 -200 0 0 {name=R8
L=6
W=8
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2060 -200 0 0 {name=l31 lab=VGU}
C {devices/lab_pin.sym} 2100 -230 0 1 {name=l32 lab=RD}
C {devices/lab_pin.sym} 2100 -170 0 1 {name=l33 lab=VSSC}
C {devices/lab_pin.sym} 2100 -200 0 1 {name=l34 lab=VSS}
T {R1 to R8 are copies of the 1 uA array unit (W = 8, L = 6). Eight of them
carry IREF = 8 uA, so VGU sets 1 uA per unit. Their sources go to VSSC,
the VSS centroid of the array, to avoid a gain error from the VSS drop.} 600 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2560 -200 0 0 {name=RS
L=0.15
W=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2540 -200 0 0 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 2580 -230 0 1 {name=l36 lab=RSW}
C {devices/lab_pin.sym} 2580 -170 0 1 {name=l37 lab=RD}
C {devices/lab_pin.sym} 2580 -200 0 1 {name=l38 lab=VSS}
T {RS is an always-on copy of the
array switches at the same
density (0.5 um per uA) and gate
drive, so reference and unit
drains see the same drop.} 2480 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3040 -200 0 0 {name=RC
L=0.5
W=2
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3020 -200 0 0 {name=l39 lab=VCASR}
C {devices/lab_pin.sym} 3060 -230 0 1 {name=l40 lab=IREF}
C {devices/lab_pin.sym} 3060 -170 0 1 {name=l41 lab=RSW}
C {devices/lab_pin.sym} 3060 -200 0 1 {name=l42 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3200 -200 0 0 {name=RCB
L=0.5
W=2
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3180 -200 0 0 {name=l154 lab=VCASR}
C {devices/lab_pin.sym} 3220 -230 0 1 {name=l155 lab=IREF}
C {devices/lab_pin.sym} 3220 -170 0 1 {name=l156 lab=RSW}
C {devices/lab_pin.sym} 3220 -200 0 1 {name=l157 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3360 -200 0 0 {name=RCC
L=0.5
W=2
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3340 -200 0 0 {name=l158 lab=VCASR}
C {devices/lab_pin.sym} 3380 -230 0 1 {name=l159 lab=IREF}
C {devices/lab_pin.sym} 3380 -170 0 1 {name=l160 lab=RSW}
C {devices/lab_pin.sym} 3380 -200 0 1 {name=l161 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3520 -200 0 0 {name=RCD
L=0.5
W=2
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3500 -200 0 0 {name=l162 lab=VCASR}
C {devices/lab_pin.sym} 3540 -230 0 1 {name=l163 lab=IREF}
C {devices/lab_pin.sym} 3540 -170 0 1 {name=l164 lab=RSW}
C {devices/lab_pin.sym} 3540 -200 0 1 {name=l165 lab=VSS}
T {RC to RCD are the reference cascode.
VCASR from the replica holds RSW
at the level of SUM. They are lvt
for headroom under VGU, and each is
RPC's own W = 2 at 2 uA, so the two
share one model bin and one density.
One 8 um device falls in another bin
and sat 13 mV off RPC.} 2960 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 500 0 0 {name=BN
L=6
W=16
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 180 500 0 0 {name=l43 lab=VGU}
C {devices/lab_pin.sym} 220 470 0 1 {name=l44 lab=VBP}
C {devices/lab_pin.sym} 220 530 0 1 {name=l45 lab=VSS}
C {devices/lab_pin.sym} 220 500 0 1 {name=l46 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 680 500 0 0 {name=BP
L=2
W=8
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 660 500 0 0 {name=l47 lab=VBP}
C {devices/lab_pin.sym} 700 470 0 1 {name=l48 lab=VDD}
C {devices/lab_pin.sym} 700 530 0 1 {name=l49 lab=VBP}
C {devices/lab_pin.sym} 700 500 0 1 {name=l50 lab=VDD}
T {BN copies IREF at 2 uA into the PMOS bias diode BP.
L = 2 and W = 8 keep BP in weak inversion for
headroom at 1.7 V.} 120 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1160 500 0 0 {name=BNP
L=2
W=8
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 500 0 0 {name=l51 lab=VBP}
C {devices/lab_pin.sym} 1180 470 0 1 {name=l52 lab=VDD}
C {devices/lab_pin.sym} 1180 530 0 1 {name=l53 lab=VBN}
C {devices/lab_pin.sym} 1180 500 0 1 {name=l54 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1640 500 0 0 {name=BND
L=4
W=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 500 0 0 {name=l55 lab=VBN}
C {devices/lab_pin.sym} 1660 470 0 1 {name=l56 lab=VBN}
C {devices/lab_pin.sym} 1660 530 0 1 {name=l57 lab=VSS}
C {devices/lab_pin.sym} 1660 500 0 1 {name=l58 lab=VSS}
T {BNP and BND carry 2 uA into the NMOS bias line
VBN for the stage 2 load and the keep-alive.} 1080 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2120 500 0 0 {name=PR
L=2
W=8
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2100 500 0 0 {name=l59 lab=VBP}
C {devices/lab_pin.sym} 2140 470 0 1 {name=l60 lab=VDD}
C {devices/lab_pin.sym} 2140 530 0 1 {name=l61 lab=VCASR}
C {devices/lab_pin.sym} 2140 500 0 1 {name=l62 lab=VDD}
T {PR supplies the replica with 2 uA.
It is deliberately not cascoded by
VCASR, so the reference has no
second stable state at power-up.} 2040 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 500 0 0 {name=RPC
L=0.5
W=2
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2580 500 0 0 {name=l63 lab=VCASR}
C {devices/lab_pin.sym} 2620 470 0 1 {name=l64 lab=VCASR}
C {devices/lab_pin.sym} 2620 530 0 1 {name=l65 lab=X}
C {devices/lab_pin.sym} 2620 500 0 1 {name=l66 lab=VSS}
T {RPC is the replica cascode, a
quarter of RC at a quarter of
its current (same density).} 2520 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3080 500 0 0 {name=RPL
L=1
W=10
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3060 500 0 0 {name=l67 lab=X}
C {devices/lab_pin.sym} 3100 470 0 1 {name=l68 lab=X}
C {devices/lab_pin.sym} 3100 530 0 1 {name=l69 lab=VSS}
C {devices/lab_pin.sym} 3100 500 0 1 {name=l70 lab=VSS}
T {RPL copies stage 1 at its density
(W = 10, L = 1 at 2 uA), so X sits
at the level of SUM.} 3000 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1200 0 0 {name=S1
L=1
W=10
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 180 1200 0 0 {name=l71 lab=SUM}
C {devices/lab_pin.sym} 220 1170 0 1 {name=l72 lab=N1}
C {devices/lab_pin.sym} 220 1230 0 1 {name=l73 lab=VSS}
C {devices/lab_pin.sym} 220 1200 0 1 {name=l74 lab=VSS}
T {S1 is stage 1, at 2 uA with its
gate on SUM. It is lvt so that SUM
stays low enough for cascode
headroom at ss_cold.} 120 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 680 1200 0 0 {name=L1
L=1
W=4
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 660 1200 0 0 {name=l75 lab=N1}
C {devices/lab_pin.sym} 700 1170 0 1 {name=l76 lab=VDD}
C {devices/lab_pin.sym} 700 1230 0 1 {name=l77 lab=N1}
C {devices/lab_pin.sym} 700 1200 0 1 {name=l78 lab=VDD}
T {The diode load L1 keeps N1 at
low impedance, so its pole
stays far above crossover.} 600 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1160 1200 0 0 {name=S2A
L=1
W=4
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 1200 0 0 {name=l79 lab=N1}
C {devices/lab_pin.sym} 1180 1170 0 1 {name=l80 lab=VDD}
C {devices/lab_pin.sym} 1180 1230 0 1 {name=l81 lab=N2}
C {devices/lab_pin.sym} 1180 1200 0 1 {name=l82 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1360 1200 0 0 {name=S2B
L=1
W=4
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1340 1200 0 0 {name=l83 lab=N1}
C {devices/lab_pin.sym} 1380 1170 0 1 {name=l84 lab=VDD}
C {devices/lab_pin.sym} 1380 1230 0 1 {name=l85 lab=N2}
C {devices/lab_pin.sym} 1380 1200 0 1 {name=l86 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1560 1200 0 0 {name=S2C
L=1
W=4
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1540 1200 0 0 {name=l87 lab=N1}
C {devices/lab_pin.sym} 1580 1170 0 1 {name=l88 lab=VDD}
C {devices/lab_pin.sym} 1580 1230 0 1 {name=l89 lab=N2}
C {devices/lab_pin.sym} 1580 1200 0 1 {name=l90 lab=VDD}
T {S2A to S2C mirror stage 1 by 3
into N2 (6 uA). N2 is the high-gain
node, and the Miller capacitor
makes it dominant.} 1080 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 1200 0 0 {name=L2
L=4
W=12
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1860 1200 0 0 {name=l91 lab=VBN}
C {devices/lab_pin.sym} 1900 1170 0 1 {name=l92 lab=N2}
C {devices/lab_pin.sym} 1900 1230 0 1 {name=l93 lab=VSS}
C {devices/lab_pin.sym} 1900 1200 0 1 {name=l94 lab=VSS}
T {L2 sinks 6 uA against 3 x 2 uA,
so at balance SUM settles at
the replica's level.} 1800 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2360 1200 0 0 {name=S3
L=0.5
W=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2340 1200 0 0 {name=l95 lab=N2}
C {devices/lab_pin.sym} 2380 1170 0 1 {name=l96 lab=VCAS}
C {devices/lab_pin.sym} 2380 1230 0 1 {name=l97 lab=VSS}
C {devices/lab_pin.sym} 2380 1200 0 1 {name=l98 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2840 1200 0 0 {name=L3
L=2
W=80
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 1200 0 0 {name=l99 lab=VBP}
C {devices/lab_pin.sym} 2860 1170 0 1 {name=l100 lab=VDD}
C {devices/lab_pin.sym} 2860 1230 0 1 {name=l101 lab=VCAS}
C {devices/lab_pin.sym} 2860 1200 0 1 {name=l102 lab=VDD}
T {S3 is stage 3. Its 20 uA current-source
load L3 lets VCAS reach VDD - 0.3 V at
1.7 V, which a PMOS diode load would not.} 2280 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3320 1200 0 0 {name=CC1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3320 1170 0 1 {name=l103 lab=VCAS}
C {devices/lab_pin.sym} 3320 1230 0 1 {name=l104 lab=MZ}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3520 1200 0 0 {name=CC2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3520 1170 0 1 {name=l105 lab=VCAS}
C {devices/lab_pin.sym} 3520 1230 0 1 {name=l106 lab=MZ}
T {CC1 and CC2 put 3.6 pF of MIM across stage 3,
which sets crossover near 5 MHz. The feedback
through them also keeps VCAS stiff against the
gate-source coupling of OC when SUM jumps on
a large code step.} 3240 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4280 1200 0 0 {name=RZ
W=0.69
L=13
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 4280 1230 0 1 {name=l111 lab=MZ}
C {devices/lab_pin.sym} 4280 1170 0 1 {name=l112 lab=N2}
C {devices/lab_pin.sym} 4260 1200 0 0 {name=l113 lab=VSS}
T {RZ (about 6.5 kOhm) moves the
Miller zero into the left half
plane. L = 13 rather than 10 gives
back the 6 degrees at code 1 that
BDET's gate costs on SUM.} 4200 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1900 0 0 {name=OC
L=0.5
W=200
nf=4
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 180 1900 0 0 {name=l114 lab=VCASG}
C {devices/lab_pin.sym} 220 1870 0 1 {name=l115 lab=CD}
C {devices/lab_pin.sym} 220 1930 0 1 {name=l116 lab=SUM}
C {devices/lab_pin.sym} 220 1900 0 1 {name=l117 lab=VSS}
T {OC is the output cascode, a wide lvt device in
weak to moderate inversion. It stays saturated
with 0.15 V across it at IOUT = 0.7 V and
255 uA at ss_cold.} 120 2000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 2300 0 0 {name=BDET
L=1
W=13
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 180 2300 0 0 {name=l118 lab=SUM}
C {devices/lab_pin.sym} 220 2270 0 1 {name=l119 lab=BD}
C {devices/lab_pin.sym} 220 2330 0 1 {name=l120 lab=VSS}
C {devices/lab_pin.sym} 220 2300 0 1 {name=l121 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 680 2300 0 0 {name=BSRC
L=2
W=8
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 660 2300 0 0 {name=l122 lab=VBP}
C {devices/lab_pin.sym} 700 2270 0 1 {name=l123 lab=VDD}
C {devices/lab_pin.sym} 700 2330 0 1 {name=l124 lab=BD}
C {devices/lab_pin.sym} 700 2300 0 1 {name=l125 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1160 2300 0 0 {name=BD1
L=0.5
W=1
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 2300 0 0 {name=l126 lab=BD}
C {devices/lab_pin.sym} 1180 2270 0 1 {name=l127 lab=BD}
C {devices/lab_pin.sym} 1180 2330 0 1 {name=l128 lab=VSS}
C {devices/lab_pin.sym} 1180 2300 0 1 {name=l129 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1640 2300 0 0 {name=BM1
L=0.5
W=4
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 2300 0 0 {name=l130 lab=BD}
C {devices/lab_pin.sym} 1660 2270 0 1 {name=l131 lab=BP}
C {devices/lab_pin.sym} 1660 2330 0 1 {name=l132 lab=VSS}
C {devices/lab_pin.sym} 1660 2300 0 1 {name=l133 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2120 2300 0 0 {name=BD2
L=0.5
W=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2100 2300 0 0 {name=l134 lab=BP}
C {devices/lab_pin.sym} 2140 2270 0 1 {name=l135 lab=VDD}
C {devices/lab_pin.sym} 2140 2330 0 1 {name=l136 lab=BP}
C {devices/lab_pin.sym} 2140 2300 0 1 {name=l137 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2600 2300 0 0 {name=BPUSH
L=0.5
W=6
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2580 2300 0 0 {name=l138 lab=BP}
C {devices/lab_pin.sym} 2620 2270 0 1 {name=l139 lab=VDD}
C {devices/lab_pin.sym} 2620 2330 0 1 {name=l140 lab=VCAS}
C {devices/lab_pin.sym} 2620 2300 0 1 {name=l141 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3080 2300 0 0 {name=BM2
L=0.5
W=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3060 2300 0 0 {name=l142 lab=BP}
C {devices/lab_pin.sym} 3100 2270 0 1 {name=l143 lab=VDD}
C {devices/lab_pin.sym} 3100 2330 0 1 {name=l144 lab=BE}
C {devices/lab_pin.sym} 3100 2300 0 1 {name=l145 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3560 2300 0 0 {name=BD3
L=0.5
W=1
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3540 2300 0 0 {name=l146 lab=BE}
C {devices/lab_pin.sym} 3580 2270 0 1 {name=l147 lab=BE}
C {devices/lab_pin.sym} 3580 2330 0 1 {name=l148 lab=VSS}
C {devices/lab_pin.sym} 3580 2300 0 1 {name=l149 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4040 2300 0 0 {name=BPULL
L=0.5
W=1.5
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 4020 2300 0 0 {name=l150 lab=BE}
C {devices/lab_pin.sym} 4060 2270 0 1 {name=l151 lab=N2}
C {devices/lab_pin.sym} 4060 2330 0 1 {name=l152 lab=VSS}
C {devices/lab_pin.sym} 4060 2300 0 1 {name=l153 lab=VSS}
T {BDET copies stage 1 at 1.3 times
its width, so it holds BD low while
SUM is within about 10 mV of X and
lets BSRC's 2 uA into BD1 on a
larger dip.} 200 2400 0 0 0.2 0.2 {}
T {BSRC takes 2 uA from the bias
mirror, the most that BD1 can get.} 680 2400 0 0 0.2 0.2 {}
T {BD1 and BM1 (x4), then BD2 with
BPUSH (x6) and BM2 (x2): up to
about 48 uA pushed into VCAS.
The lvt NMOS diodes turn on
sooner from rest.} 1160 2400 0 0 0.2 0.2 {}
T {BD3 and BPULL (x1.5): up to about
24 uA pulled from N2, one mirror
after the push, so that the push
leads and N2 is not dragged down
through the Miller capacitors first.} 2600 2400 0 0 0.2 0.2 {}
T {Large-step boost. At rest BDET keeps BD near VSS, so every boost device is off and the small-signal loop is as designed. A step up from a low code pulls SUM down by up to 0.25 V, and VCAS must rise about 0.3 V, which the 6 uA of L2 alone does at under 2 V/us.} 200 2150 0 0 0.25 0.25 {}
