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
T {Entry delay} 700 -20 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 100 0 0 {name=DP1
L=0.15
W=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 780 100 0 0 {name=l1 lab=ZERO}
C {devices/lab_pin.sym} 820 70 0 1 {name=l2 lab=VDD}
C {devices/lab_pin.sym} 820 130 0 1 {name=l3 lab=DELAYB}
C {devices/lab_pin.sym} 820 100 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1040 100 0 0 {name=DN1
L=4
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 100 0 0 {name=l5 lab=ZERO}
C {devices/lab_pin.sym} 1060 70 0 1 {name=l6 lab=DELAYB}
C {devices/lab_pin.sym} 1060 130 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 1060 100 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1280 100 0 0 {name=DP2
L=1
W=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1260 100 0 0 {name=l9 lab=DELAYB}
C {devices/lab_pin.sym} 1300 70 0 1 {name=l10 lab=VDD}
C {devices/lab_pin.sym} 1300 130 0 1 {name=l11 lab=DELAYED}
C {devices/lab_pin.sym} 1300 100 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1520 100 0 0 {name=DN2
L=1
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1500 100 0 0 {name=l13 lab=DELAYB}
C {devices/lab_pin.sym} 1540 70 0 1 {name=l14 lab=DELAYED}
C {devices/lab_pin.sym} 1540 130 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 1540 100 0 1 {name=l16 lab=VSS}
T {DN1 is a weak pull-down (L = 4) on the 3 um2 gate of
DP2 and DN2, so DELAYED rises 2 to 3 ns after ZERO.
DP1 is strong, so DELAYED falls within about 0.7 ns.
DELAYB's fast edge first kicks it above VDD through
that gate's own capacitance.} 720 200 0 0 0.2 0.2 {}
T {Pull-up enable} 700 480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=AP1
L=0.15
W=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 780 600 0 0 {name=l17 lab=ZERO}
C {devices/lab_pin.sym} 820 570 0 1 {name=l18 lab=VDD}
C {devices/lab_pin.sym} 820 630 0 1 {name=l19 lab=PULLB}
C {devices/lab_pin.sym} 820 600 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1040 600 0 0 {name=AP2
L=0.15
W=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l21 lab=DELAYED}
C {devices/lab_pin.sym} 1060 570 0 1 {name=l22 lab=VDD}
C {devices/lab_pin.sym} 1060 630 0 1 {name=l23 lab=PULLB}
C {devices/lab_pin.sym} 1060 600 0 1 {name=l24 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1280 600 0 0 {name=AN1
L=0.15
W=0.84
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1260 600 0 0 {name=l25 lab=ZERO}
C {devices/lab_pin.sym} 1300 570 0 1 {name=l26 lab=PULLB}
C {devices/lab_pin.sym} 1300 630 0 1 {name=l27 lab=NAND_MID}
C {devices/lab_pin.sym} 1300 600 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1520 600 0 0 {name=AN2
L=0.15
W=0.84
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1500 600 0 0 {name=l29 lab=DELAYED}
C {devices/lab_pin.sym} 1540 570 0 1 {name=l30 lab=NAND_MID}
C {devices/lab_pin.sym} 1540 630 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 1540 600 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1760 600 0 0 {name=UP
L=0.5
W=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1740 600 0 0 {name=l33 lab=PULLB}
C {devices/lab_pin.sym} 1780 570 0 1 {name=l34 lab=VDD}
C {devices/lab_pin.sym} 1780 630 0 1 {name=l35 lab=PULL}
C {devices/lab_pin.sym} 1780 600 0 1 {name=l36 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 600 0 0 {name=UN
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l37 lab=PULLB}
C {devices/lab_pin.sym} 2020 570 0 1 {name=l38 lab=PULL}
C {devices/lab_pin.sym} 2020 630 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 2020 600 0 1 {name=l40 lab=VSS}
T {PULL is ZERO and DELAYED: it rises late on entry
and falls at once on exit. AN1 and AN2 are stacked,
so they are twice the minimum width. UP and UN drive
the 12 um of gate of PK and KS. UP is L = 0.5, so PULL
rises in about 0.6 ns (10 to 90 %, ff, 125 C) rather
than 0.23 ns: as drawn, TN's source and drain couple
by about 2 fF, and the jump of CD when PK closes
otherwise sources 12 uA from the pin on entering
power-down at ff_hot.} 720 700 0 0 0.2 0.2 {}
T {Gate enable} 700 980 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1100 0 0 {name=OP1
L=0.15
W=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 780 1100 0 0 {name=l41 lab=ZERO}
C {devices/lab_pin.sym} 820 1070 0 1 {name=l42 lab=VDD}
C {devices/lab_pin.sym} 820 1130 0 1 {name=l43 lab=NOR_MID}
C {devices/lab_pin.sym} 820 1100 0 1 {name=l44 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1100 0 0 {name=OP2
L=0.15
W=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 1100 0 0 {name=l45 lab=DELAYED}
C {devices/lab_pin.sym} 1060 1070 0 1 {name=l46 lab=NOR_MID}
C {devices/lab_pin.sym} 1060 1130 0 1 {name=l47 lab=PASS}
C {devices/lab_pin.sym} 1060 1100 0 1 {name=l48 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1280 1100 0 0 {name=ON1
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1260 1100 0 0 {name=l49 lab=ZERO}
C {devices/lab_pin.sym} 1300 1070 0 1 {name=l50 lab=PASS}
C {devices/lab_pin.sym} 1300 1130 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 1300 1100 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1520 1100 0 0 {name=ON2
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1500 1100 0 0 {name=l53 lab=DELAYED}
C {devices/lab_pin.sym} 1540 1070 0 1 {name=l54 lab=PASS}
C {devices/lab_pin.sym} 1540 1130 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 1540 1100 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1760 1100 0 0 {name=XP
L=0.5
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1740 1100 0 0 {name=l57 lab=PASS}
C {devices/lab_pin.sym} 1780 1070 0 1 {name=l58 lab=VDD}
C {devices/lab_pin.sym} 1780 1130 0 1 {name=l59 lab=PASSB}
C {devices/lab_pin.sym} 1780 1100 0 1 {name=l60 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1100 0 0 {name=XN
L=0.15
W=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1980 1100 0 0 {name=l61 lab=PASS}
C {devices/lab_pin.sym} 2020 1070 0 1 {name=l62 lab=PASSB}
C {devices/lab_pin.sym} 2020 1130 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 2020 1100 0 1 {name=l64 lab=VSS}
T {PASS is neither ZERO nor DELAYED: it falls at once on
entry and rises late on exit. OP1 and OP2 are stacked, so
they are 2 um wide, and ON1 and ON2 are minimum. XP is
weak (L = 0.5), so PASSB rises in about 0.3 ns on entry
and its edge couples little into NGATE through NP1. XN
only has the gates of NP1 and NN1 to pull down.} 720 1200 0 0 0.2 0.2 {}
T {Gate drivers} 700 1480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1600 0 0 {name=NP1
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 780 1600 0 0 {name=l73 lab=PASSB}
C {devices/lab_pin.sym} 820 1570 0 1 {name=l74 lab=VDD}
C {devices/lab_pin.sym} 820 1630 0 1 {name=l75 lab=NDRIVE_P}
C {devices/lab_pin.sym} 820 1600 0 1 {name=l76 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1600 0 0 {name=NP2
L=0.8
W=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 1600 0 0 {name=l77 lab=VSS}
C {devices/lab_pin.sym} 1060 1570 0 1 {name=l78 lab=NDRIVE_P}
C {devices/lab_pin.sym} 1060 1630 0 1 {name=l79 lab=NGATE}
C {devices/lab_pin.sym} 1060 1600 0 1 {name=l80 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1280 1600 0 0 {name=NN1
L=0.15
W=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1260 1600 0 0 {name=l81 lab=PASSB}
C {devices/lab_pin.sym} 1300 1570 0 1 {name=l82 lab=NDRIVE_N}
C {devices/lab_pin.sym} 1300 1630 0 1 {name=l83 lab=VSS}
C {devices/lab_pin.sym} 1300 1600 0 1 {name=l84 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1520 1600 0 0 {name=NN2
L=1
W=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1500 1600 0 0 {name=l85 lab=VDD}
C {devices/lab_pin.sym} 1540 1570 0 1 {name=l86 lab=NGATE}
C {devices/lab_pin.sym} 1540 1630 0 1 {name=l87 lab=NDRIVE_N}
C {devices/lab_pin.sym} 1540 1600 0 1 {name=l88 lab=VSS}
T {NP2 and NN2 limit the current into the gate of TN, so NGATE falls in
about 0.5 ns on entry and rises in 1.2 to 2.1 ns on exit. The switching
devices NP1 and NN1 sit at the rails, so their own gate coupling reaches
NGATE only through the limiters. NP1 is minimum width for the same
reason, and NN1 is near minimum because NN2 sets the current. On exit NGATE must reach 1.2 to 1.5 V before TN conducts, and
meanwhile TN's gate-drain capacitance sources 2 to 4.5 uA from the pin
while the array draws its new current from CD and SUM. NP2 (L = 0.8)
balances the two, because a shorter NP2 raises the sourced peak and a
longer one lets SUM fall further.} 720 1700 0 0 0.2 0.2 {}
T {Keep-alive} 700 1980 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 2100 0 0 {name=KU
L=4
W=64
nf=8
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 780 2100 0 0 {name=l105 lab=VBN}
C {devices/lab_pin.sym} 820 2070 0 1 {name=l106 lab=KD}
C {devices/lab_pin.sym} 820 2130 0 1 {name=l107 lab=VSS}
C {devices/lab_pin.sym} 820 2100 0 1 {name=l108 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1040 2100 0 0 {name=KS
L=0.15
W=8
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 2100 0 0 {name=l109 lab=PULL}
C {devices/lab_pin.sym} 1060 2070 0 1 {name=l110 lab=SUM}
C {devices/lab_pin.sym} 1060 2130 0 1 {name=l111 lab=KD}
C {devices/lab_pin.sym} 1060 2100 0 1 {name=l112 lab=VSS}
T {At code 0, KU and KS sink 32 uA from SUM.
The loop then stays near its operating point
and the first code after 0 is a small-signal
step. KS follows the pull-up, so the keep-alive
flows only while PK can supply it. KU is 16
copies of the core's bias diode BND (W = 4,
L = 4), drawn as eight fingers of 8 um to fit the
row, and KS is wide so that it drops little.} 720 2200 0 0 0.2 0.2 {}
T {Pin gate and pull-up} 700 2480 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 2600 0 0 {name=PK
L=0.15
W=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 780 2600 0 0 {name=l113 lab=PULL}
C {devices/lab_pin.sym} 820 2570 0 1 {name=l114 lab=VDD}
C {devices/lab_pin.sym} 820 2630 0 1 {name=l115 lab=CD}
C {devices/lab_pin.sym} 820 2600 0 1 {name=l116 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1040 2600 0 0 {name=TN
L=0.15
W=10
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 2600 0 0 {name=l117 lab=NGATE}
C {devices/lab_pin.sym} 1060 2570 0 1 {name=l118 lab=IOUT}
C {devices/lab_pin.sym} 1060 2630 0 1 {name=l119 lab=CD}
C {devices/lab_pin.sym} 1060 2600 0 1 {name=l120 lab=VSS}
T {At code 0, PK feeds the keep-alive current into the
drain of OC from VDD while TN isolates IOUT, so code 0
sinks nothing. PK (W = 4) parks CD about a threshold
below VDD. The pin never rises above VDD - 0.2 V, so TN
with its gate at VDD carries full scale and cascodes OC
further. No PMOS touches IOUT, because with VDD at 0 V its
drain junction to the well would conduct from the pin. TN is
W = 10, which leaves OC about 80 mV at IOUT = 0.7 V at
ss_cold (W = 4 pushes OC out of saturation there), and
a narrower gate couples less charge into the pin.} 720 2700 0 0 0.2 0.2 {}
