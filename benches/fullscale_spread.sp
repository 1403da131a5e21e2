* Shirova full-scale error at IOUT = 1.2 V alone, for the mismatch samples of the spread row

* The full-scale bench's tightened sweeps fail to converge on some mismatch draws and then take
* up to half an hour, so the samples run its operating point only.
.param code=255 iref=8u
.csparam supply={vdd}
.csparam fullscale={255*iref/8}

.include ../spice/shirova_analog.spice
.include lines.inc
.include iref.inc

Vdd vdd 0 {vdd}
Vpin iout 0 1.2
Xdut vdd 0 iref iout en ready l0 l1 l2 l3 l4 l5 l6 l7 l8 l9 l10 l11 l12 l13 l14 l15 l16 l17 l18 zero
+ sleep vcas vcas shirova_analog

.options klu
.control
set numdgt=15
save i(vpin)
op
let i_mid = -i(vpin)
let fs_error_signed_pct = 100*(i_mid - $&fullscale)/$&fullscale
print fs_error_signed_pct
.endc
