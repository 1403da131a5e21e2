* Shirova whole circuit with the logic: wake-up from power-down to full scale, then power-down entered from code 255

* EN rises between clock edges with code 255 waiting, and falls between edges at full scale
.param iref=8u
.include ../spice/shirova.spice
.include ../spice/shirova_analog.spice
.include iref.inc

Vdd vdd 0 PWL(0 0 2u {vdd})
Ven en_source 0 PWL(0 0 3.3u 0 3.302u {vdd} 23.3u {vdd} 23.302u 0)
Vclk clk_source 0 PULSE(0 {vdd} 2.5u 2n 2n 498n 1u)
Vrst rst_source 0 PWL(0 0 3u 0 3.002u {vdd})
Vcode code_source 0 PWL(0 0 2u {vdd})
Ren en_source en 1k
Rclk clk_source clk 1k
Rrst rst_source rst 1k
Rcode0 code_source code0 1k
Rcode1 code_source code1 1k
Rcode2 code_source code2 1k
Rcode3 code_source code3 1k
Rcode4 code_source code4 1k
Rcode5 code_source code5 1k
Rcode6 code_source code6 1k
Rcode7 code_source code7 1k
Xdut vdd 0 iref iout clk rst en code0 code1 code2 code3 code4 code5 code6 code7 shirova

* bench load
Vreturn return 0 1.5
Rload return load 3k
Cload load 0 10p
Vmeas load iout 0

.options method=gear klu
.control
save i(vmeas) v(en) v(vdd)
tran 2n 26u
wrdata powerdown.dat i(vmeas) v(en) v(vdd)
.endc
