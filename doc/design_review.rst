Design review
=============

The plan was reviewed against the specification before any design work, and the findings below
were fixed in the plan. The table keeps each failing case, its severity, the fix and the run that
covers it now. Where a later change moved the design away from the plan, the change has its own
row at the end, with the case that forced it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - Code 0, then 255, 16 or 1 at ss_cold. With no current through the cascode the chain rails,
       and N2 must slew about 1 V back, 1 to 20 us against a 1 us update period.
     - serious
     - At code 0 a 32 uA keep-alive is sunk from SUM and the cascode's drain takes it from VDD
       while a pass gate isolates IOUT (one NMOS since RV10), so the loop stays at its operating point and the
       first code after 0 is a small step.
     - dac bench (exits 0 to 255, 1, 16, 128 and 64) at every corner, rows ``function`` and
       ``function_typical``. The exits bench (0 to 1, 16, 128 and 255) at the three corners and
       three crossings, recorded by ``make records`` in ``doc/records.md``.
   * - DR2
     - Cc of a few pF against fu of 2 to 5 MHz disagree, and the summing node's pole at code 1
       leaves 15 to 25 degrees of margin.
     - serious
     - Stage 1 at 2 uA, Cc set by the loop bench (3.6 pF with the Miller loop around stage 3,
       see DR12), margin also shown at code 1.
     - loop bench at codes 16 and 255 and both pin ends (row ``phase_margin``) and at code 1
       (project row ``phase_margin_code1``), every corner.
   * - DR3
     - ff_hot, code 255, pin 1.2 V. SUM near 0.20 V puts the units near their knee, and the
       missing switch drop in the reference leg costs 0.3 to 1.3 % of full scale.
     - serious
     - Stage 1 density sets SUM at 0.375 V (ff_hot) to 0.54 V (ss_cold), the reference leg has an
       always-on switch copy, the replica runs at stage 1's density and the reference cascode's.
     - fullscale bench prints SUM, VCAS, the reference and unit drain voltages at every corner
       (row ``fs_error``). The fault that removes the switch copy
       (``tests/faults/reference_switch_copy_removed.patch``) was run once on the schematic core:
       fs_error moved from 0.095 to 0.079 % at tt, 0.153 to 0.127 % at ss_cold and 0.043 to
       0.030 % at ff_hot, so it reaches no limit and is no ``[[fault]]`` (``doc/records.md``). The
       error falls because the reference drains already sit 5 to 14 mV below the unit drains
       (``doc/failures.md``), and the missing switch drop brings them closer.
   * - DR4
     - Model agreement at code 255 with the unit current taken from the mean of 64 mismatched
       cells fails about four times in five.
     - serious
     - Each code is built from one nominal unit cell on the real reference, times the ideal
       weights, with the model's own wiring, switch and output-resistance terms, and never from
       group currents of the array it is compared with. The 64-cell run gives sigma only.
     - model bench at every corner (row ``model_agreement``, 0.0001 to 0.0036 LSB), a model test
       that moves the 64-cell mean, and the planted fault with the array's units 1 % narrower,
       which reads 2.6 LSB.
   * - DR5
     - ss_cold, code 255. VCAS near 1.2 V is out of reach of a stage 3 with a PMOS diode load.
     - serious
     - Stage 3 has a 20 uA PMOS current-source load.
     - fullscale bench prints stage 3's margin to VDD at both pin ends (0.46 V at ss_cold).
   * - DR6
     - ff_hot, steps 0 to 255 and 0 to 128. DUMP near 0.05 V at code 0 puts dumped units in
       triode, and their charge kicks VGU by 0.5 to 8 LSB.
     - serious
     - The follower's gate reference runs at the follower's density at full dump current.
     - fullscale bench prints DUMP - SUM at codes 0, 128 and 254 at every corner (0.01, 0.04
       and 0.16 V at ff_hot); dac bench at ff_hot.
   * - DR7
     - Shared VSS wiring between the reference and the array turns 1.2 Ohm into the whole 0.3 %
       error, and an end-to-end drop bows INL.
     - serious
     - The array carries estimated VSS, VGU, SUM and DUMP wiring resistance, the reference takes
       its source from the array's centroid (VSSC), segments sit in a symmetric order.
     - fullscale bench on the resistance-annotated array (row ``fs_error``). The model carries
       the VSS and SUM wiring and linear and quadratic gradient terms (row ``inl``), and model
       tests with a known gradient give their known bow.
   * - DR8
     - The reference dominates output noise, and at L = 4 um the flicker noise reaches about
       160 pA/rtHz.
     - minor
     - Unit L = 6 um, W = 8 um (48 um2).
     - noise bench at tt (row ``noise``): 110 pA/rtHz.
   * - DR9
     - Power-up: VGU charges only from IREF, a cascoded replica bias can hold VCASR at 0, an
       ideal IREF drives its pin above VDD.
     - minor
     - The replica's own bias is not cascoded, the bench IREF has compliance only up to VDD, and
       the whole-circuit benches start from a supply ramp and wait 8.5 us.
     - step, supply and dac benches start from the ramp. The powerup bench at ss_cold and ff_hot
       with IREF before and after VDD, recorded by ``make records`` in ``doc/records.md``.
   * - DR10
     - The register's load edge and the output's update could be misaligned by one clock.
     - minor
     - CODE is sampled on the rising edge and the switches move about 2 ns later.
     - logic bench and the dac bench's alignment (each code read 50 ns before the next edge).
   * - DR11
     - DC benches that set the switch lines directly would bypass the drivers.
     - minor
     - DC and AC benches drive only the register lines into the transistor drivers.
     - fullscale, loop and noise decks (``benches/lines.inc``).
   * - DR12
     - Design change. ff_hot, 0 to 255 with Miller across stage 2: SUM's fall pulls VCAS down
       through the cascode's gate-source capacitance, the chain's feed-forward through Cc drives
       N2 the wrong way, and SUM collapsed to near 0 V for 50 ns, leaving 1.4 LSB after 950 ns.
     - serious
     - Stage 1 has a diode load, stage 2 is a 3:1 PMOS mirror into the high-gain node N2, and the
       Miller capacitor with its nulling resistor sits across stage 3, whose local feedback keeps
       VCAS stiff at high frequency. Three inversions remain.
     - loop bench at every corner (margins of 66 to 98 degrees), dac bench at every corner.

Review of the first circuit
---------------------------

The first circuit was read as built at its three corners, and its waveforms through the dac
sequence were looked at. RV1 and RV4 were confirmed by simulation before they were fixed.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV1
     - Code 1 to 255 at ff_hot. With 1 uA in the cascode SUM dips 0.25 V while VCAS slews 0.3 V
       at 6 uA over 3.6 pF, the units' channel charge pulls VGU down, and the overshoot that
       follows decays over about 600 ns. The sample read 256.35 uA against 254.98 uA at DC
       (1.4 LSB), and 2 to 192 left 0.52 LSB. The old sequence held no such step.
     - serious
     - A class-AB boost beside the small-signal loop: an lvt copy of stage 1 at 1.3 times its
       width detects a SUM dip of more than about 10 mV, and two mirrors then push up to 48 uA
       into VCAS and, one mirror later, pull up to 24 uA from N2. At rest it is off. RZ went to
       L = 13 to give back the 6 degrees that the detector's gate costs at code 1. The dac sequence
       gained 1 to 255, 255 to 1, 15 to 255, 1 to 128 and 2 to 192. Three boosts were tried
       (``doc/failures.md``).
     - dac bench at every corner (rows ``function`` and ``function_against_dc``), which also
       prints each large step's time to 0.5 and 0.1 LSB; loop bench at codes 1, 16 and 255;
       the dac bench at the hot crossings in ``doc/records.md``.
   * - RV2
     - The planned model builds each code from group currents of the same array that it is then
       compared with, so ``agree_lsb`` cannot fail.
     - serious
     - The model builds each code from one nominal unit cell times the ideal weights, plus its own
       switch, wiring and output-resistance terms, and is compared with the full array.
     - model bench (row ``model_agreement``, 0.0001 to 0.0036 LSB) and its planted circuit fault,
       the array's units 1 % narrower than the unit cell, which reads 2.6 LSB.
   * - RV3
     - A capacitance-only extraction sees no resistance in the reference's source strap, where
       20 to 25 Ohm would spend the whole 0.3 % of fs_error.
     - serious
     - The source strap and the VSSC line are wide metal, and the layout script computes their
       resistance from its own geometry and the kit's sheet resistances (1.18 Ohm at the high
       resistor corner and 125 C).
     - project row ``reference_return`` (at most 2 Ohm) in ``signoff/shirova_core.toml``,
       ``tests/test_layout_straps.py`` on straps of known squares; fs_error extracted.
   * - RV4
     - fullscale took its currents through ``meas``, which keeps seven digits (0.1 nA at 255 uA),
       so its fs_change of 0 and Rout of 8e11 MOhm were the bench's floor.
     - serious
     - fs_change and Rout come from the sweep vectors in double precision with tight DC
       tolerances, and the bench prints its own resolution and whether a figure is below it.
     - fullscale bench at every corner, ``tests/test_fullscale.py``; the known answer with
       1 GOhm from IOUT to VSS adds 0.900 nA over the window at tt against 0.9 nA expected
       (``doc/records.md``).
   * - RV5
     - Entering code 0 sourced 78 uA out of IOUT at tt (70 to 100 uA over the corners), and
       leaving it drew a 640 uA spike.
     - minor
     - The park cell makes break-before-make enables from ZERO with a delay inverter, a NAND and
       a NOR, drives the transmission gate's gates through slew-limited devices, and its PMOS is
       16 um instead of 40 um. At most 11 uA is sourced, and the exit spike is 200 to 520 uA.
       Since RV10 the gate is one NMOS of 10 um, and entering code 0 sources at most 2 uA.
     - exits bench, which prints the peak sourced current and the glitch charge of every step
       into and out of code 0, before and after at the three corners in ``doc/records.md``;
       ``tests/test_glitch_and_settling.py``.
   * - RV6
     - SFDR from exactly 100 samples a period repeats the quantization error and caps an ideal
       8-bit DAC at 55 to 61 dBc.
     - minor
     - Coherent sampling with 163 cycles in 16384 samples (9.949 kHz) and quantized codes.
     - model bench (stretch row ``sfdr``, 68.8 dBc at every corner) and a model test on an ideal
       DAC, which gives 68.8 dBc, and 55 dBc with 100 samples a period.
   * - RV7
     - No crossing runs of the loop and step benches, and the passives never at the other
       extreme from the transistors.
     - minor
     - ``records/crossings.toml``, kept outside signoff/, defines five crossings with their own
       passives, and ``make records`` runs each block's shortest bench there.
     - ``make records`` into ``doc/records.md``. Before the boost the dac rows missed at the three
       hot crossings (up to 1.8 LSB on 1 to 255); with it they are met. Every other row held. Two of
       the three crossings are kept as project rows, ``function_against_dc_ff_low_supply`` and
       ``function_against_dc_ss_hot``; the third has its passives high, which ``at`` cannot set.
   * - RV8
     - The bench IREF gave no current until VDD exceeded V(IREF), so IREF never came first.
     - minor
     - In the power-up bench IREF has a supply of its own, which ramps before VDD.
     - powerup bench with IREF 25 us ahead of VDD and 6 us behind it, at every corner, recorded in
       ``doc/records.md``.

Review of the corners, layout and model, and of the plan beyond the specification
-----------------------------------------------------------------------------------

The design with its core drawn and extracted was read again as built, with short benches on the
cases below, and a fresh clone's CI was run on a machine that had only what ``.ci/run`` installs.
The plan for power-down, the drawing of the other cells and the trim was then read against the
design. PB1 and PB2, on drawing the remaining cells, are in the table with the runs that cover
them; PB3 and PB4 belong to the trim and are not in this table yet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV9
     - Power-up with IREF 25 us before VDD, pin at 1.2 V. With VDD at 0 the reference cascode
       has no gate drive, IREF pulls VGU to the top of its compliance, and code 255 loaded at
       VDD near 1.4 V sank 5.27 mA at ss_cold. The bench looked only after VDD reached 1.7 V.
     - serious
     - A power cell with a supply detector works from VDD alone and holds READY low until VDD
       has passed 1.1 to 1.46 V for 1.65 to 2.84 us. READY is the register's enable, so the
       register holds code 0 with its sleep line high, and clamps take IREF, VGU and the
       cascode's gate to VSS. Once awake the register holds code 0 for eight more edges, because
       VGU overshoots by up to 24 mV while the reference's cascode bias comes up (441 uA on the
       pin at ss_cold when the code loaded at once). The bench reports the peak over the whole
       run.
     - project row ``powerup_peak`` (at most 265 uA, the pin current averaged over 100 ns) at every
       corner; rows ``supply_detector_start`` and ``supply_detector_threshold`` on the power cell
       alone at every corner; the crossings and IREF with and after VDD in ``doc/records.md``.
   * - RV10
     - VDD at 0 V, pin at 1.2 V: 3.25 to 6.59 mA into the unpowered supply, most of it through
       the drain-to-well junction of the park cell's PMOS pass device, a latch-up trigger.
     - serious
     - The pin's gate is one NMOS (W = 40) with its gate at VDD, and no PMOS touches IOUT. The
       pin never rises above VDD - 0.2 V, so the NMOS carries full scale and cascodes the output
       further.
     - project row ``unpowered_pin`` (at most 1 uA, pin at 0.7, 1.2 and 1.9 V) at every corner,
       and the planted fault ``tests/faults/park_pmos_gate.patch``, which puts the PMOS back and
       reads 16 mA at tt. fullscale at ss_cold with the pin at VDD - 0.2 V.
   * - RV11
     - Code 0 at ff_hot: the pin leaked 0.31 nA at 1.5 V but 3.64 nA at 1.7 V, and the datasheet
       gave only the first.
     - cosmetic
     - The datasheet gives the leakage at both ends of the window, awake at code 0 and in
       power-down.
     - sleep bench at every corner (0.11 nA at both ends at ff_hot with the NMOS-only gate).
   * - RV12
     - The random full-scale error at 3 sigma (1.38 %) comes from 16 samples; 64 give a sigma of
       0.33 % on the extracted core, set almost wholly by the eight reference devices. The
       reference block is called common-centroid, but the array it should share a centroid with
       was not drawn.
     - minor
     - The spread row takes 64 samples. The reference stays in the core's common-centroid block,
       and the floor plan puts the core mirrored beside the array with the reference's centroid
       on the line through the units' centroid, 91 um from it. Each 1 %/mm of current gradient
       across the die is then 0.09 % of full-scale error, the same at every code, which the
       production trim removes. Moving the reference's fingers into the array's centre row was
       not chosen, because it splits the reference from its cascode and switch copy in the core.
     - The stretch row ``fs_error_spread`` over 64 samples with every analog cell extracted,
       still missed in ``signoff/pending``; ``layout/shirova_floorplan.py`` for the distance
       (``doc/layout.md``, "The reference against the array").
   * - RV13
     - A fresh machine's ``make test`` failed one test, because ``doc/plots.py`` imports
       matplotlib and ``.ci/run`` installed only pytest and numpy.
     - serious
     - Every package is listed once in ``requirements.txt`` (Debian's on its ``# apt:`` lines),
       which ``make deps`` installs and which ``make test``, ``make dac-tt`` and ``.ci/run`` all
       go through.
     - ``.ci/run`` in a fresh clone on a machine where nothing else was installed.
   * - PB1
     - Code 255, pin at 1.2 V, once the array is drawn. A capacitance-only extraction drops the
       schematic's wire resistors, so VSS, VSSC and the SUM rails become ideal nets while the
       model keeps its wiring term, and fs_error is signed off on a netlist that cannot show the
       VSS return.
     - serious
     - Every rail and spine piece of the array is drawn under the kit's metal-resistor marker and
       extracted as a ``res_generic`` piece of the drawn size, which LVS matches to the
       schematic's. The layout script defines the pieces once; the schematic's generator and the
       model's test pieces take them from it.
     - Row ``vssc_agreement`` in ``signoff/shirova_array.toml``: the VSSC rise at code 255 in the
       extracted array against the model's ladder with the script's pieces, within 0.015 % at
       every corner (at most 10 %); rows ``model_agreement``, ``inl`` and ``fs_error`` with
       every analog cell extracted.
   * - PB2
     - The model's planted fault narrowed the units in the array's schematic only, so with the
       array simulated extracted it would stop moving model_agreement, and 7.92 against 8 um sits
       inside LVS's 1 % size tolerance.
     - serious
     - The patch narrows the units in the layout script too, and the fault's build remakes the
       layout, so the extracted array carries the narrow units.
     - The fault ``tests/faults/array_units_narrow.patch`` under ``signoff run`` (row
       ``model_agreement``, 2.6 LSB at tt with the fault).
   * - PB5
     - Power-down supply current at most 0.1 uA at tt: the routed register draws about 1 uA with
       CLK at 1 MHz, which the supply bench cannot see because the logic runs in Icarus.
     - budget
     - The analog row is an operating point of the analog cells with the register's lines as
       sources and CLK stopped. The register's clocked current and its leakage are taken from the
       flow's power report and stated in the datasheet. In the same row at ff_hot the 19 drivers
       drew 6.2 uA, because each held a 0.15 um PMOS off; those pull-ups are now 0.25 um long.
     - project rows ``pd_supply`` (tt and ss_cold) and ``pd_supply_hot`` (ff_hot) on the sleep
       bench; the flow's figures ``supply_current_1mhz_*_ua`` and ``leakage_current_*_ua``.

Cases from a second reading of the plan
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - Case
     - Failing case
     - Fix
     - Covered by
   * - R1
     - The dac sequence never separates bits 1, 2 and 3 or uses seven of the thermometer
       counts, so swapped register lines pass every row.
     - Codes 34, 84, 104, 146, 164, 216 and 226 were added to the dac sequence.
     - dac bench, rows ``function`` and ``function_against_dc``.
   * - R2
     - A 1.0 LSB limit lets code 1 pass with no current, and bit 0 stuck low passes too.
     - Project row holding every dac sample within 0.5 LSB of the same code's DC current with the
       register lines driven directly.
     - dac bench (command bench with a transient and a DC deck), row ``function_against_dc``.
