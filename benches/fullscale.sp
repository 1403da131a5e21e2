* Shirova full-scale DC sweep of IOUT over the pin window

* rleak = 0 leaves the pin's known-answer leak out; --at rleak=1e9 puts 1 GOhm from IOUT to VSS
.param code=255 iref=8u rleak=0
.csparam vtop={vdd-0.2}
.csparam supply={vdd}
.csparam lsb={iref/8}
.csparam fullscale={255*iref/8}

.include ../spice/shirova_analog.spice
.include lines.inc
.include iref.inc

Vdd vdd 0 {vdd}
Vpin iout 0 1.2
Xdut vdd 0 iref iout en ready l0 l1 l2 l3 l4 l5 l6 l7 l8 l9 l10 l11 l12 l13 l14 l15 l16 l17 l18 zero
+ sleep vcas vcas shirova_analog
Gleak iout 0 iout 0 {rleak > 0 ? 1/rleak : 0}

* The change over the window is pA to nA against 255 uA, so the solution must converge far below the
* default tolerances. The second sweep, ten times tighter, tells how far it has converged.
.options reltol=1e-7 abstol=1e-15 vntol=1e-10 klu

.control
set numdgt=15
save i(vpin) v(iref) v(vcas) v(xdut.sum) v(xdut.xcore.rd) v(xdut.xarray.group0) v(xdut.dump)

* error at 1.2 V
op
let i_mid = -i(vpin)
let fs_error_signed_pct = 100*(i_mid - $&fullscale)/$&fullscale
let fs_error_pct = abs(fs_error_signed_pct)
print fs_error_pct fs_error_signed_pct
let sum_v = v(xdut.sum)
let vcas_v = v(vcas)
let ref_drain_v = v(xdut.xcore.rd)
let unit_drain_v = v(xdut.xarray.group0)
let drain_offset_mv = 1000*(unit_drain_v - ref_drain_v)
let iref_v = v(iref)
print iref_v sum_v vcas_v ref_drain_v unit_drain_v drain_offset_mv

* sweep of the pin window, then again ten times tighter for the resolution
dc vpin 0.7 $&vtop 0.01
let sunk = -i(vpin)
let stage3_margin_low_v = $&supply - v(vcas)[0]
let stage3_margin_high_v = $&supply - v(vcas)[length(v(vcas)) - 1]
print stage3_margin_low_v stage3_margin_high_v
wrdata fullscale.dat sunk
option reltol=1e-8 abstol=1e-16 vntol=1e-11
dc vpin 0.7 $&vtop 0.01
let sunk = -i(vpin)
wrdata fullscale_tight.dat sunk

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
