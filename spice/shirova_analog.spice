* Shirova analog cells: core, power control, code-0 park, unit array, dump follower and 19 switch drivers

* VCAS and VCASG are the two sides of the gain chain's loop-break point: the level above joins
* them, and the loop bench injects its probe between them.
.subckt shirova_analog VDD VSS IREF IOUT EN READY L0 L1 L2 L3 L4 L5 L6 L7 L8 L9 L10 L11 L12 L13 L14
+ L15 L16 L17 L18 ZERO SLEEP VCAS VCASG

Xcore VDD VSS VSSC IREF VGU SUM CD VBN VCAS VCASG shirova_core

Xpower VDD VSS EN READY SLEEP IREF VGU VCAS shirova_power

Xpark VDD VSS VBN ZERO SUM CD IOUT shirova_park

Xarray VSS VSSC VGU SUM DUMP ON0 ON1 ON2 ON3 ON4 ON5 ON6 ON7 ON8 ON9 ON10 ON11 ON12 ON13 ON14
+ ON15 ON16 ON17 ON18 OFF0 OFF1 OFF2 OFF3 OFF4 OFF5 OFF6 OFF7 OFF8 OFF9 OFF10 OFF11 OFF12
+ OFF13 OFF14 OFF15 OFF16 OFF17 OFF18 shirova_array

Xdump VDD VSS VGU DUMP shirova_dump

* thermometer segments
Xdriver0 VDD VSS L0 ON0 OFF0 shirova_driver
Xdriver1 VDD VSS L1 ON1 OFF1 shirova_driver
Xdriver2 VDD VSS L2 ON2 OFF2 shirova_driver
Xdriver3 VDD VSS L3 ON3 OFF3 shirova_driver
Xdriver4 VDD VSS L4 ON4 OFF4 shirova_driver
Xdriver5 VDD VSS L5 ON5 OFF5 shirova_driver
Xdriver6 VDD VSS L6 ON6 OFF6 shirova_driver
Xdriver7 VDD VSS L7 ON7 OFF7 shirova_driver
Xdriver8 VDD VSS L8 ON8 OFF8 shirova_driver
Xdriver9 VDD VSS L9 ON9 OFF9 shirova_driver
Xdriver10 VDD VSS L10 ON10 OFF10 shirova_driver
Xdriver11 VDD VSS L11 ON11 OFF11 shirova_driver
Xdriver12 VDD VSS L12 ON12 OFF12 shirova_driver
Xdriver13 VDD VSS L13 ON13 OFF13 shirova_driver
Xdriver14 VDD VSS L14 ON14 OFF14 shirova_driver

* binary bits of 1, 2, 4 and 8 units
Xdriver15 VDD VSS L15 ON15 OFF15 shirova_driver
Xdriver16 VDD VSS L16 ON16 OFF16 shirova_driver
Xdriver17 VDD VSS L17 ON17 OFF17 shirova_driver
Xdriver18 VDD VSS L18 ON18 OFF18 shirova_driver

.ends shirova_analog
