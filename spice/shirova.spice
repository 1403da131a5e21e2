* Shirova: analog cells with the logic register run in Icarus through d_cosim

.subckt shirova VDD VSS IREF IOUT CLK RST_N EN CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7

* d_cosim maps the first node of a vector to the port's MSB, so code and lines
* are listed from bit 7 and bit 20 (SLEEP) down. The register's en is READY,
* which the power cell raises from EN once the supply is valid.

* input bridges
Ainputs [%vd(CLK VSS) %vd(RST_N VSS) %vd(READY VSS)
+ %vd(CODE7 VSS) %vd(CODE6 VSS) %vd(CODE5 VSS) %vd(CODE4 VSS)
+ %vd(CODE3 VSS) %vd(CODE2 VSS) %vd(CODE1 VSS) %vd(CODE0 VSS)]
+ [clk_d rst_n_d ready_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d]
+ shirova_input_bridge

* register and decoder
Alogic [clk_d rst_n_d ready_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d]
+ [sleep_d zero_d l18_d l17_d l16_d l15_d l14_d l13_d l12_d l11_d l10_d
+ l9_d l8_d l7_d l6_d l5_d l4_d l3_d l2_d l1_d l0_d]
+ shirova_logic_cosim

* output bridges
Alines [sleep_d zero_d l18_d l17_d l16_d l15_d l14_d l13_d l12_d l11_d l10_d
+ l9_d l8_d l7_d l6_d l5_d l4_d l3_d l2_d l1_d l0_d]
+ [%vd(SLEEP VSS) %vd(ZERO VSS) %vd(L18 VSS) %vd(L17 VSS) %vd(L16 VSS) %vd(L15 VSS)
+ %vd(L14 VSS) %vd(L13 VSS) %vd(L12 VSS) %vd(L11 VSS) %vd(L10 VSS)
+ %vd(L9 VSS) %vd(L8 VSS) %vd(L7 VSS) %vd(L6 VSS) %vd(L5 VSS)
+ %vd(L4 VSS) %vd(L3 VSS) %vd(L2 VSS) %vd(L1 VSS) %vd(L0 VSS)]
+ shirova_line_bridge

* analog cells
Xanalog VDD VSS IREF IOUT EN READY L0 L1 L2 L3 L4 L5 L6 L7 L8 L9 L10 L11 L12 L13 L14
+ L15 L16 L17 L18 ZERO SLEEP VCAS VCAS shirova_analog

* Every bridge delay, edge and load is given rather than left at the XSPICE
* defaults. The d_cosim delay stands for the register's clock-to-output time.
.model shirova_input_bridge adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=100p fall_delay=100p
.model shirova_logic_cosim d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/logic/shirova_logic.vvp"] delay=500p
.model shirova_line_bridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1f t_rise=1n t_fall=1n

.ends shirova
