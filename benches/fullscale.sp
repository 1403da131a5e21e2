* Shirova full-scale DC sweep of IOUT over the pin window

.param code=255 iref=8u
.csparam vtop={vdd-0.2}
.csparam supply={vdd}
.csparam lsb={iref/8}
.csparam fullscale={255*iref/8}

.include ../spice/shirova_analog.spice
.include lines.inc
.include iref.inc

Vdd vdd 0 {vdd}
Vpin iout 0 1.2
Xdut vdd 0 iref iout l0 l1 l2 l3 l4 l5 l6 l7 l8 l9 l10 l11 l12 l13 l14 l15 l16 l17 l18 zero
+ vcas vcas shirova_analog

.control
save all

* error at 1.2 V
op
let i_mid = -i(vpin)
let fs_error_pct = 100*abs(i_mid - $&fullscale)/$&fullscale
print fs_error_pct
let sum_v = v(xdut.sum)
let vcas_v = v(vcas)
let ref_drain_v = v(xdut.xcore.rd)
let unit_drain_v = v(xdut.xarray.group0)
let drain_offset_mv = 1000*(unit_drain_v - ref_drain_v)
let iref_v = v(iref)
print iref_v sum_v vcas_v ref_drain_v unit_drain_v drain_offset_mv

* sweep of the pin window
dc vpin 0.7 $&vtop 0.01
let idut = -i(vpin)
wrdata fullscale.dat idut
meas dc i_max max idut
meas dc i_min min idut
meas dc i_low find idut at=0.7
meas dc i_high find idut at=$&vtop
meas dc vcas_low find v(vcas) at=0.7
meas dc vcas_high find v(vcas) at=$&vtop
let fs_change_lsb = (i_max - i_min)/$&lsb
let rout_mohm = ($&vtop - 0.7)/max(abs(i_high - i_low), 1e-18)/1e6
let stage3_margin_low_v = $&supply - vcas_low
let stage3_margin_high_v = $&supply - vcas_high
print fs_change_lsb rout_mohm stage3_margin_low_v stage3_margin_high_v

* dump node against the summing node
alterparam code=254
reset
op
let dump_minus_sum_254_v = v(xdut.dump) - v(xdut.sum)
print dump_minus_sum_254_v
alterparam code=128
reset
op
let dump_minus_sum_128_v = v(xdut.dump) - v(xdut.sum)
print dump_minus_sum_128_v
alterparam code=0
reset
op
let dump_minus_sum_0_v = v(xdut.dump) - v(xdut.sum)
print dump_minus_sum_0_v
.endc
