* Shirova output current noise at full scale, IOUT held at 1.2 V

.param code=255 iref=8u

.include ../spice/shirova_analog.spice
.include lines.inc
.include iref.inc

Vdd vdd 0 {vdd}
Xdut vdd 0 iref iout en ready l0 l1 l2 l3 l4 l5 l6 l7 l8 l9 l10 l11 l12 l13 l14 l15 l16 l17 l18 zero
+ sleep vcas vcas shirova_analog

* The pin is held by an ideal source, so the load's own noise is left out. Hsense turns the
* pin current into a voltage of 1 V per A for .noise.
Vpin iout 0 dc 1.2 ac 1
Hsense sense 0 Vpin 1

.control
noise v(sense) Vpin lin 1 10k 10k
setplot noise1

let noise_pa = onoise_spectrum*1e12
print noise_pa

* spectrum for the datasheet, whose densities land in plot noise2
noise v(sense) Vpin dec 10 10 100meg
setplot noise2
wrdata noise.dat onoise_spectrum
.endc
