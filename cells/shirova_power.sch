v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Shirova power control} 0 -720 0 0 0.5 0.5 {}
C {devices/iopin.sym} 0 -600 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 -570 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 0 -540 0 0 {name=p3 lab=EN}
C {devices/opin.sym} 0 -510 0 0 {name=p4 lab=READY}
C {devices/ipin.sym} 0 -480 0 0 {name=p5 lab=SLEEP}
C {devices/iopin.sym} 0 -450 0 0 {name=p6 lab=IREF}
C {devices/iopin.sym} 0 -420 0 0 {name=p7 lab=VGU}
C {devices/iopin.sym} 0 -390 0 0 {name=p8 lab=VCAS}
T {Enable} 700 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=ENP
L=0.5
W=0.84
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 780 0 0 0 {name=l1 lab=EN}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l2 lab=VDD}
C {devices/lab_pin.sym} 820 30 0 1 {name=l3 lab=ENB}
C {devices/lab_pin.sym} 820 0 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=ENN
L=0.5
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l5 lab=EN}
C {devices/lab_pin.sym} 1060 -30 0 1 {name=l6 lab=ENB}
C {devices/lab_pin.sym} 1060 30 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1280 0 0 0 {name=BSP
L=0.5
W=0.84
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l9 lab=EN}
C {devices/lab_pin.sym} 1300 -30 0 1 {name=l10 lab=VDD}
C {devices/lab_pin.sym} 1300 30 0 1 {name=l11 lab=BIASB}
C {devices/lab_pin.sym} 1300 0 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1520 0 0 0 {name=BSN
L=0.5
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1500 0 0 0 {name=l13 lab=EN}
C {devices/lab_pin.sym} 1540 -30 0 1 {name=l14 lab=BIASB}
C {devices/lab_pin.sym} 1540 30 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 1540 0 0 1 {name=l16 lab=VSS}
T {ENP and ENN drive only the
READY gate, so READY falls
about 1 ns after EN.} 780 70 0 0 0.2 0.2 {}
T {BSP and BSN drive the 0.5 pF
of DA1 to DL4's gates, away
from READY's path.} 1260 70 0 0 0.2 0.2 {}
T {Every logic device is 0.5 um long. An earlier version with minimum-length
logic drew 137 nA at ff_hot with EN low, where this one draws 0.7 nA.} 700 200 0 0 0.2 0.2 {}
T {Supply detector} 700 380 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 500 0 0 {name=DA1
L=20
W=0.42
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 780 500 0 0 {name=l17 lab=BIASB}
C {devices/lab_pin.sym} 820 470 0 1 {name=l18 lab=VDD}
C {devices/lab_pin.sym} 820 530 0 1 {name=l19 lab=FEED1}
C {devices/lab_pin.sym} 820 500 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 500 0 0 {name=DA2
L=20
W=0.42
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 500 0 0 {name=l21 lab=BIASB}
C {devices/lab_pin.sym} 1060 470 0 1 {name=l22 lab=FEED1}
C {devices/lab_pin.sym} 1060 530 0 1 {name=l23 lab=FEED2}
C {devices/lab_pin.sym} 1060 500 0 1 {name=l24 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 500 0 0 {name=DA3
L=20
W=0.42
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1260 500 0 0 {name=l25 lab=BIASB}
C {devices/lab_pin.sym} 1300 470 0 1 {name=l26 lab=FEED2}
C {devices/lab_pin.sym} 1300 530 0 1 {name=l27 lab=FEED3}
C {devices/lab_pin.sym} 1300 500 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1520 500 0 0 {name=DA4
L=20
W=0.42
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1500 500 0 0 {name=l29 lab=BIASB}
C {devices/lab_pin.sym} 1540 470 0 1 {name=l30 lab=FEED3}
C {devices/lab_pin.sym} 1540 530 0 1 {name=l31 lab=STACK}
C {devices/lab_pin.sym} 1540 500 0 1 {name=l32 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1760 500 0 0 {name=D1
L=8
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1740 500 0 0 {name=l33 lab=STACK}
C {devices/lab_pin.sym} 1780 470 0 1 {name=l34 lab=STACK}
C {devices/lab_pin.sym} 1780 530 0 1 {name=l35 lab=MIRROR}
C {devices/lab_pin.sym} 1780 500 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 500 0 0 {name=D2
L=4
W=1
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1980 500 0 0 {name=l37 lab=MIRROR}
C {devices/lab_pin.sym} 2020 470 0 1 {name=l38 lab=MIRROR}
C {devices/lab_pin.sym} 2020 530 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 2020 500 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2240 500 0 0 {name=DM
L=4
W=2
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2220 500 0 0 {name=l41 lab=MIRROR}
C {devices/lab_pin.sym} 2260 470 0 1 {name=l42 lab=SENSE}
C {devices/lab_pin.sym} 2260 530 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 2260 500 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2480 500 0 0 {name=DL1
L=20
W=0.42
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2460 500 0 0 {name=l45 lab=BIASB}
C {devices/lab_pin.sym} 2500 470 0 1 {name=l46 lab=VDD}
C {devices/lab_pin.sym} 2500 530 0 1 {name=l47 lab=LOAD1}
C {devices/lab_pin.sym} 2500 500 0 1 {name=l48 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2720 500 0 0 {name=DL2
L=20
W=0.42
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2700 500 0 0 {name=l49 lab=BIASB}
C {devices/lab_pin.sym} 2740 470 0 1 {name=l50 lab=LOAD1}
C {devices/lab_pin.sym} 2740 530 0 1 {name=l51 lab=LOAD2}
C {devices/lab_pin.sym} 2740 500 0 1 {name=l52 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2960 500 0 0 {name=DL3
L=20
W=0.42
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2940 500 0 0 {name=l53 lab=BIASB}
C {devices/lab_pin.sym} 2980 470 0 1 {name=l54 lab=LOAD2}
C {devices/lab_pin.sym} 2980 530 0 1 {name=l55 lab=LOAD3}
C {devices/lab_pin.sym} 2980 500 0 1 {name=l56 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3200 500 0 0 {name=DL4
L=20
W=0.42
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3180 500 0 0 {name=l57 lab=BIASB}
C {devices/lab_pin.sym} 3220 470 0 1 {name=l58 lab=LOAD3}
C {devices/lab_pin.sym} 3220 530 0 1 {name=l59 lab=SENSE}
C {devices/lab_pin.sym} 3220 500 0 1 {name=l60 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3440 500 0 0 {name=DE
L=0.5
W=0.84
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3420 500 0 0 {name=l61 lab=EN}
C {devices/lab_pin.sym} 3460 470 0 1 {name=l62 lab=VDD}
C {devices/lab_pin.sym} 3460 530 0 1 {name=l63 lab=SENSE}
C {devices/lab_pin.sym} 3460 500 0 1 {name=l64 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3680 500 0 0 {name=DH
L=6
W=0.42
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3660 500 0 0 {name=l65 lab=MIRROR}
C {devices/lab_pin.sym} 3700 470 0 1 {name=l66 lab=HOLD}
C {devices/lab_pin.sym} 3700 530 0 1 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 3700 500 0 1 {name=l68 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3920 500 0 0 {name=DHS
L=0.5
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3900 500 0 0 {name=l69 lab=VALID}
C {devices/lab_pin.sym} 3940 470 0 1 {name=l70 lab=SENSE}
C {devices/lab_pin.sym} 3940 530 0 1 {name=l71 lab=HOLD}
C {devices/lab_pin.sym} 3940 500 0 1 {name=l72 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4160 500 0 0 {name=DC model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4160 470 0 1 {name=l73 lab=VDD}
C {devices/lab_pin.sym} 4160 530 0 1 {name=l74 lab=SENSE}
T {DA1 to DA4 are one PMOS of
L = 80 in four pieces, since
signoff's models stop at L = 20.
0.12 to 0.26 uA with VDD up.} 780 570 0 0 0.2 0.2 {}
T {D1, narrow and long, lifted
the lowest threshold from
0.92 to 1.08 V. D2 is an lvt,
about 0.1 V below an nfet_01v8.} 1740 570 0 0 0.2 0.2 {}
T {DM is twice D2.
DL1 to DL4 copy
DA1 to DA4.} 2220 570 0 0 0.2 0.2 {}
T {DE holds SENSE
high while EN is
low. Minimum size.} 3420 570 0 0 0.2 0.2 {}
T {DH is 0.28 of D2.
DHS switches it,
minimum size.} 3660 570 0 0 0.2 0.2 {}
T {DC, 4 x 4 um
of MIM (34 fF).} 4140 570 0 0 0.2 0.2 {}
T {D1 and D2 conduct once VDD passes two gate-source voltages. DM mirrors D2 at twice its width against DL1 to DL4,
a copy of DA1 to DA4, so SENSE falls once the stack takes half of DA's current. READY's threshold is then
1.08 V (ss at 125 C) to 1.45 V (ss_cold). While VALID is high, DH adds to DM, which lowers the release
point by 65 to 106 mV. DC couples SENSE to VDD. Without it, SENSE lagged VDD by 0.8 V on a 2 us ramp at
ss_cold, and VALID pulsed high for 130 ns below the threshold.} 700 700 0 0 0.2 0.2 {}
T {Low-supply veto} 700 880 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1000 0 0 {name=VP
L=2
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 780 1000 0 0 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 820 970 0 1 {name=l76 lab=VDD}
C {devices/lab_pin.sym} 820 1030 0 1 {name=l77 lab=LOGIC_OK}
C {devices/lab_pin.sym} 820 1000 0 1 {name=l78 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 1000 0 0 {name=VN
L=4
W=0.42
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 1000 0 0 {name=l79 lab=MIRROR}
C {devices/lab_pin.sym} 1060 970 0 1 {name=l80 lab=LOGIC_OK}
C {devices/lab_pin.sym} 1060 1030 0 1 {name=l81 lab=VSS}
C {devices/lab_pin.sym} 1060 1000 0 1 {name=l82 lab=VSS}
T {VP, W = 0.42 and L = 2, wins
easily with VDD up. VN is 0.42
of D2, 40 to 120 nA.} 780 1070 0 0 0.2 0.2 {}
T {Below about 0.5 V every device is in weak inversion and the stack can take all of DA's
current, so SENSE can fall with VDD far under the threshold. In an earlier version without VP
and VN, VALID rose at VDD = 0.46 V at tt. VP is a standard PMOS, whose threshold lies 0.4 to 0.6 V
above DA's, so LOGIC_OK stays low there and holds VALID low.} 700 1200 0 0 0.2 0.2 {}
T {Detector output} 700 1380 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1500 0 0 {name=SP
L=0.5
W=0.84
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 780 1500 0 0 {name=l83 lab=SENSE}
C {devices/lab_pin.sym} 820 1470 0 1 {name=l84 lab=VDD}
C {devices/lab_pin.sym} 820 1530 0 1 {name=l85 lab=SENSED}
C {devices/lab_pin.sym} 820 1500 0 1 {name=l86 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1500 0 0 {name=SN
L=0.5
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 1500 0 0 {name=l87 lab=SENSE}
C {devices/lab_pin.sym} 1060 1470 0 1 {name=l88 lab=SENSED}
C {devices/lab_pin.sym} 1060 1530 0 1 {name=l89 lab=VSS}
C {devices/lab_pin.sym} 1060 1500 0 1 {name=l90 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1280 1500 0 0 {name=NP1
L=0.5
W=0.84
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1260 1500 0 0 {name=l91 lab=SENSED}
C {devices/lab_pin.sym} 1300 1470 0 1 {name=l92 lab=VDD}
C {devices/lab_pin.sym} 1300 1530 0 1 {name=l93 lab=VALIDB}
C {devices/lab_pin.sym} 1300 1500 0 1 {name=l94 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1520 1500 0 0 {name=NP2
L=0.5
W=0.84
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1500 1500 0 0 {name=l95 lab=LOGIC_OK}
C {devices/lab_pin.sym} 1540 1470 0 1 {name=l96 lab=VDD}
C {devices/lab_pin.sym} 1540 1530 0 1 {name=l97 lab=VALIDB}
C {devices/lab_pin.sym} 1540 1500 0 1 {name=l98 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1760 1500 0 0 {name=NN1
L=0.5
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1740 1500 0 0 {name=l99 lab=SENSED}
C {devices/lab_pin.sym} 1780 1470 0 1 {name=l100 lab=VALIDB}
C {devices/lab_pin.sym} 1780 1530 0 1 {name=l101 lab=NAND_MID}
C {devices/lab_pin.sym} 1780 1500 0 1 {name=l102 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1500 0 0 {name=NN2
L=0.5
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1980 1500 0 0 {name=l103 lab=LOGIC_OK}
C {devices/lab_pin.sym} 2020 1470 0 1 {name=l104 lab=NAND_MID}
C {devices/lab_pin.sym} 2020 1530 0 1 {name=l105 lab=VSS}
C {devices/lab_pin.sym} 2020 1500 0 1 {name=l106 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2240 1500 0 0 {name=OP
L=0.5
W=0.84
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2220 1500 0 0 {name=l107 lab=VALIDB}
C {devices/lab_pin.sym} 2260 1470 0 1 {name=l108 lab=VDD}
C {devices/lab_pin.sym} 2260 1530 0 1 {name=l109 lab=VALID}
C {devices/lab_pin.sym} 2260 1500 0 1 {name=l110 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2480 1500 0 0 {name=ON
L=0.5
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2460 1500 0 0 {name=l111 lab=VALIDB}
C {devices/lab_pin.sym} 2500 1470 0 1 {name=l112 lab=VALID}
C {devices/lab_pin.sym} 2500 1530 0 1 {name=l113 lab=VSS}
C {devices/lab_pin.sym} 2500 1500 0 1 {name=l114 lab=VSS}
T {Minimum sizes, since each
node drives a few gates.} 780 1570 0 0 0.2 0.2 {}
T {Delay} 700 1760 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1880 0 0 {name=TP
L=20
W=0.42
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 780 1880 0 0 {name=l115 lab=VALIDB}
C {devices/lab_pin.sym} 820 1850 0 1 {name=l116 lab=VDD}
C {devices/lab_pin.sym} 820 1910 0 1 {name=l117 lab=DELAY}
C {devices/lab_pin.sym} 820 1880 0 1 {name=l118 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1880 0 0 {name=TN
L=0.5
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 1880 0 0 {name=l119 lab=VALIDB}
C {devices/lab_pin.sym} 1060 1850 0 1 {name=l120 lab=DELAY}
C {devices/lab_pin.sym} 1060 1910 0 1 {name=l121 lab=VSS}
C {devices/lab_pin.sym} 1060 1880 0 1 {name=l122 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 1880 0 0 {name=TC model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1280 1850 0 1 {name=l123 lab=DELAY}
C {devices/lab_pin.sym} 1280 1910 0 1 {name=l124 lab=VSS}
T {TP, an lvt at L = 20, sets
the delay current. TN is
minimum size.} 780 1950 0 0 0.2 0.2 {}
T {TC is 16 x 16 um of MIM (0.52 pF). It
goes to VSS, so DELAY starts at 0 V on
a ramp. A MOS capacitor would lose most
of its value below its threshold.} 1260 1950 0 0 0.2 0.2 {}
T {TP charges TC from VSS once VALID rises. READY rises 1.65 to 2.84 us after VDD passes the
threshold on a 2 us ramp, and 1.46 to 2.77 us after EN rises with VDD up (drawn cell). That gives the clamps
time to empty VGU. TN empties TC within about 25 ns whenever VALID falls.} 700 2080 0 0 0.2 0.2 {}
T {Schmitt trigger} 700 2260 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 2380 0 0 {name=HP1
L=0.5
W=0.84
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 780 2380 0 0 {name=l125 lab=DELAY}
C {devices/lab_pin.sym} 820 2350 0 1 {name=l126 lab=VDD}
C {devices/lab_pin.sym} 820 2410 0 1 {name=l127 lab=SCHMITT_P}
C {devices/lab_pin.sym} 820 2380 0 1 {name=l128 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1040 2380 0 0 {name=HP2
L=0.5
W=0.84
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 2380 0 0 {name=l129 lab=DELAY}
C {devices/lab_pin.sym} 1060 2350 0 1 {name=l130 lab=SCHMITT_P}
C {devices/lab_pin.sym} 1060 2410 0 1 {name=l131 lab=DONEB}
C {devices/lab_pin.sym} 1060 2380 0 1 {name=l132 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1280 2380 0 0 {name=HN2
L=0.5
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1260 2380 0 0 {name=l133 lab=DELAY}
C {devices/lab_pin.sym} 1300 2350 0 1 {name=l134 lab=DONEB}
C {devices/lab_pin.sym} 1300 2410 0 1 {name=l135 lab=SCHMITT_N}
C {devices/lab_pin.sym} 1300 2380 0 1 {name=l136 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1520 2380 0 0 {name=HN1
L=0.5
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1500 2380 0 0 {name=l137 lab=DELAY}
C {devices/lab_pin.sym} 1540 2350 0 1 {name=l138 lab=SCHMITT_N}
C {devices/lab_pin.sym} 1540 2410 0 1 {name=l139 lab=VSS}
C {devices/lab_pin.sym} 1540 2380 0 1 {name=l140 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1760 2380 0 0 {name=HPF
L=0.5
W=0.84
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1740 2380 0 0 {name=l141 lab=DONEB}
C {devices/lab_pin.sym} 1780 2350 0 1 {name=l142 lab=SCHMITT_P}
C {devices/lab_pin.sym} 1780 2410 0 1 {name=l143 lab=VSS}
C {devices/lab_pin.sym} 1780 2380 0 1 {name=l144 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 2380 0 0 {name=HNF
L=0.5
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1980 2380 0 0 {name=l145 lab=DONEB}
C {devices/lab_pin.sym} 2020 2350 0 1 {name=l146 lab=VDD}
C {devices/lab_pin.sym} 2020 2410 0 1 {name=l147 lab=SCHMITT_N}
C {devices/lab_pin.sym} 2020 2380 0 1 {name=l148 lab=VSS}
T {Minimum sizes. HPF and HNF give
DELAY's slow rise one clean edge.} 780 2450 0 0 0.2 0.2 {}
T {READY} 700 2640 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 2760 0 0 {name=RP1
L=0.5
W=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 780 2760 0 0 {name=l149 lab=DONEB}
C {devices/lab_pin.sym} 820 2730 0 1 {name=l150 lab=VDD}
C {devices/lab_pin.sym} 820 2790 0 1 {name=l151 lab=NOR_MID}
C {devices/lab_pin.sym} 820 2760 0 1 {name=l152 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1040 2760 0 0 {name=RP2
L=0.5
W=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 2760 0 0 {name=l153 lab=ENB}
C {devices/lab_pin.sym} 1060 2730 0 1 {name=l154 lab=NOR_MID}
C {devices/lab_pin.sym} 1060 2790 0 1 {name=l155 lab=READY}
C {devices/lab_pin.sym} 1060 2760 0 1 {name=l156 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1280 2760 0 0 {name=RN1
L=0.5
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1260 2760 0 0 {name=l157 lab=DONEB}
C {devices/lab_pin.sym} 1300 2730 0 1 {name=l158 lab=READY}
C {devices/lab_pin.sym} 1300 2790 0 1 {name=l159 lab=VSS}
C {devices/lab_pin.sym} 1300 2760 0 1 {name=l160 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1520 2760 0 0 {name=RN2
L=0.5
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1500 2760 0 0 {name=l161 lab=ENB}
C {devices/lab_pin.sym} 1540 2730 0 1 {name=l162 lab=READY}
C {devices/lab_pin.sym} 1540 2790 0 1 {name=l163 lab=VSS}
C {devices/lab_pin.sym} 1540 2760 0 1 {name=l164 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 2760 0 0 {name=RC model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1760 2730 0 1 {name=l165 lab=READY}
C {devices/lab_pin.sym} 1760 2790 0 1 {name=l166 lab=VSS}
T {RP1 and RP2 are in
series, so W = 1.} 780 2830 0 0 0.2 0.2 {}
T {RN1 is minimum size.
RN2, W = 1, pulls READY
down about 1 ns after
EN falls.} 1260 2830 0 0 0.2 0.2 {}
T {RC, 4 x 4 um of MIM, holds READY
down on a fast ramp. Without it READY
reached 0.39 V at VDD = 0.83 V on the
2 us ramp at ss_cold, with it 0.06 V.} 1740 2830 0 0 0.2 0.2 {}
T {Clamp drive} 700 3020 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 3140 0 0 {name=LP
L=0.5
W=0.84
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 780 3140 0 0 {name=l167 lab=SLEEP}
C {devices/lab_pin.sym} 820 3110 0 1 {name=l168 lab=VDD}
C {devices/lab_pin.sym} 820 3170 0 1 {name=l169 lab=SLEEPB}
C {devices/lab_pin.sym} 820 3140 0 1 {name=l170 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1040 3140 0 0 {name=LN
L=0.5
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 3140 0 0 {name=l171 lab=SLEEP}
C {devices/lab_pin.sym} 1060 3110 0 1 {name=l172 lab=SLEEPB}
C {devices/lab_pin.sym} 1060 3170 0 1 {name=l173 lab=VSS}
C {devices/lab_pin.sym} 1060 3140 0 1 {name=l174 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1520 3140 0 0 {name=CP
L=0.5
W=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1500 3140 0 0 {name=l179 lab=SLEEPB}
C {devices/lab_pin.sym} 1540 3110 0 1 {name=l180 lab=VDD}
C {devices/lab_pin.sym} 1540 3170 0 1 {name=l181 lab=CLAMP}
C {devices/lab_pin.sym} 1540 3140 0 1 {name=l182 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 3140 0 0 {name=CN
L=0.5
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1980 3140 0 0 {name=l187 lab=SLEEPB}
C {devices/lab_pin.sym} 2020 3110 0 1 {name=l188 lab=CLAMP}
C {devices/lab_pin.sym} 2020 3170 0 1 {name=l189 lab=VSS}
C {devices/lab_pin.sym} 2020 3140 0 1 {name=l190 lab=VSS}
T {LP and LN are
minimum size.} 780 3210 0 0 0.2 0.2 {}
T {CP and CN, W = 1, switch the
8 um2 of clamp gates in a few ns.} 1260 3210 0 0 0.2 0.2 {}
T {SLEEP reaches the clamps only through two inverters on this cell's VDD. The register's lines sit
at the corner's VDD even while VDD ramps, so SLEEP must not drive a clamp's gate itself. READY
reaches the clamps only through the register, which raises SLEEP within a nanosecond of READY
falling. Driven from READY directly, the clamps tied the detector's high-impedance nodes to the
whole circuit's operating point, and the DC sweeps fell back on transient operating points.} 700 3340 0 0 0.2 0.2 {}
T {Clamps} 700 3520 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 3640 0 0 {name=KI
L=1
W=3
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 780 3640 0 0 {name=l191 lab=CLAMP}
C {devices/lab_pin.sym} 820 3610 0 1 {name=l192 lab=IREF}
C {devices/lab_pin.sym} 820 3670 0 1 {name=l193 lab=VSS}
C {devices/lab_pin.sym} 820 3640 0 1 {name=l194 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1040 3640 0 0 {name=KG
L=1
W=3
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 3640 0 0 {name=l195 lab=CLAMP}
C {devices/lab_pin.sym} 1060 3610 0 1 {name=l196 lab=VGU}
C {devices/lab_pin.sym} 1060 3670 0 1 {name=l197 lab=VSS}
C {devices/lab_pin.sym} 1060 3640 0 1 {name=l198 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1280 3640 0 0 {name=KC
L=0.5
W=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1260 3640 0 0 {name=l199 lab=CLAMP}
C {devices/lab_pin.sym} 1300 3610 0 1 {name=l200 lab=VCAS}
C {devices/lab_pin.sym} 1300 3670 0 1 {name=l201 lab=VSS}
C {devices/lab_pin.sym} 1300 3640 0 1 {name=l202 lab=VSS}
T {KI and KG (W = 3, L = 1) hold
IREF at 8 to 17 mV with 8 uA. Off,
with 0.8 V across them, both leak
0.13 nA at ff_hot.} 780 3710 0 0 0.2 0.2 {}
T {KC (W = 4, L = 0.5) holds VCAS at
29 to 62 mV against 70 uA, and adds
2.8 fF to it when off (tt).} 1260 3710 0 0 0.2 0.2 {}
T {IREF and VGU are one node in DC, joined in the core, and each gets a clamp. Leakage of a clamp on
them is a full-scale error of 0.0125 % a nA, so they are long (L = 1) and of modest width. KC must win
against stage 3's load and the boost, up to about 70 uA while the bias dies.} 700 3840 0 0 0.2 0.2 {}
