# Records outside CI

These are runs of `signoff sim` that CI does not make. Each is named by its command line and the commit that it ran on, so it can be repeated. Up to the section on the large-step boost the core is its schematic, and from there on it is the extracted drawn core. The last section is the design with the power cell and the NMOS pass gate, as it is now.

## Glitches into and out of code 0

At code 0 the park cell steers the cascode's drain to a pull-up from VDD and opens the transmission gate between that drain and IOUT. The exits bench (`benches/exits.sp`) steps the whole circuit, logic included, through 0, 1, 0, 16, 0, 128, 0, 255, 0 at 1 MHz into the bench load (3 kOhm to 1.5 V with 10 pF). For every step into and out of code 0 its post script prints three figures, taken from the pin current over 100 ns after the clock edge:

| Figure | Meaning |
|---|---|
| `*_peak_sourced_ua` | largest current driven out of IOUT into the load, 0 when the pin never sources |
| `*_peak_sunk_ua` | largest current sunk into IOUT |
| `*_glitch_pc` | integral of the pin current's distance from the new code's settled current |

The glitch charge includes the register and driver delay (about 2 ns) at the old code's current, so it reads about 0.5 pC on 255 to 0 even for a clean step. Compare it between runs of the same step, not between steps.

### Before break-before-make

Runs: `signoff sim signoff/shirova.toml exits --corner CORNER -j 1` for tt, ss_cold and ff_hot, one after the other, at commit de9b893. The park cell is the one of commit db9e431, where ZERO drives the pull-up and the gate's PMOS directly and the gate's NMOS through one inverter.

| Step | tt sourced (uA) | tt sunk (uA) | tt charge (pC) | ss_cold sourced (uA) | ss_cold sunk (uA) | ss_cold charge (pC) | ff_hot sourced (uA) | ff_hot sunk (uA) | ff_hot charge (pC) |
|---|---|---|---|---|---|---|---|---|---|
| 0 to 1 | 0.00 | 638.6 | 0.195 | 1.27 | 828.9 | 0.224 | 3.53 | 422.3 | 0.194 |
| 1 to 0 | 94.14 | 35.5 | 0.050 | 85.64 | 35.6 | 0.042 | 101.65 | 37.4 | 0.058 |
| 0 to 16 | 0.00 | 639.8 | 0.225 | 0.00 | 828.8 | 0.268 | 2.97 | 422.3 | 0.196 |
| 16 to 0 | 77.79 | 35.5 | 0.076 | 69.62 | 35.5 | 0.069 | 86.57 | 38.0 | 0.083 |
| 0 to 128 | 0.00 | 631.9 | 0.616 | 0.00 | 826.6 | 0.720 | 0.00 | 422.3 | 0.673 |
| 128 to 0 | 0.00 | 128.1 | 0.331 | 0.00 | 128.1 | 0.369 | 0.00 | 128.1 | 0.342 |
| 0 to 255 | 0.00 | 620.1 | 1.457 | 0.00 | 819.4 | 1.407 | 0.00 | 423.9 | 1.971 |
| 255 to 0 | 0.00 | 327.0 | 0.797 | 0.00 | 271.7 | 0.785 | 0.00 | 326.1 | 0.783 |

Entering code 0 from a low code sources 70 to 100 uA for about half a nanosecond. A scratch run at tt with the park cell's nodes saved shows that the pull-up is still off at that time, because with the pin at 1.5 V its source sits too high for its gate. The current is the charge of the gate's PMOS (W = 40 um), whose gate is ZERO itself with a 1 ns edge, while the NMOS gate follows one inverter later and cancels none of it. Leaving code 0 sinks 420 to 830 uA for about 0.2 ns, as the pin's charge fills the cascode's drain from its parked 0.94 V up to the pin's 1.5 V (about 0.2 pC).

### After break-before-make

The park cell now derives its own enables from ZERO. A weak inverter (L = 4) delays ZERO's rise, and a NAND and a NOR of ZERO and its delayed copy give the pull-up enable PULL, which rises about 3 ns after ZERO and falls at once, and the gate enable PASS, which falls at once and rises late. Long limiting devices drive the gates of the transmission gate, so they swing in 1 to 2 ns, within about a nanosecond of each other, and their charge largely cancels at the pin. The keep-alive sink follows PULL, and the gate's PMOS is 16 um wide instead of 40 um, because it conducts only with the pin near VDD, where the cascode has headroom to spare.

Runs: `signoff sim signoff/shirova.toml exits --corner CORNER -j 1` for tt, ss_cold and ff_hot, one after the other, with the park cell of the commit that adds this section.

| Step | tt sourced (uA) | tt sunk (uA) | tt charge (pC) | ss_cold sourced (uA) | ss_cold sunk (uA) | ss_cold charge (pC) | ff_hot sourced (uA) | ff_hot sunk (uA) | ff_hot charge (pC) |
|---|---|---|---|---|---|---|---|---|---|
| 0 to 1 | 2.70 | 255.0 | 0.161 | 4.26 | 274.3 | 0.200 | 4.27 | 196.0 | 0.151 |
| 1 to 0 | 1.07 | 19.7 | 0.020 | 1.24 | 17.6 | 0.023 | 9.55 | 14.8 | 0.017 |
| 0 to 16 | 2.64 | 272.0 | 0.247 | 1.53 | 292.7 | 0.313 | 4.30 | 202.0 | 0.196 |
| 16 to 0 | 0.93 | 35.0 | 0.079 | 0.95 | 32.2 | 0.083 | 0.50 | 29.5 | 0.074 |
| 0 to 128 | 2.45 | 364.6 | 0.883 | 1.13 | 424.1 | 1.097 | 4.26 | 245.2 | 0.723 |
| 128 to 0 | 5.45 | 163.3 | 0.437 | 1.15 | 167.9 | 0.435 | 7.92 | 128.1 | 0.438 |
| 0 to 255 | 2.46 | 418.8 | 1.717 | 1.03 | 521.0 | 1.949 | 4.32 | 252.4 | 1.923 |
| 255 to 0 | 4.08 | 297.4 | 0.886 | 0.89 | 294.1 | 0.871 | 10.80 | 255.3 | 0.887 |

The peak sourced current falls from 70 to 100 uA to at most 11 uA, and the peak sunk on leaving code 0 from 420 to 830 uA to 200 to 520 uA. What is left is the charge of the gate's own devices, which no longer cancels exactly (TN is 40 um, TP 16 um). Scratch runs of the whole exits sequence at ss_cold and ff_hot, with the pull-up's and the gate's drain currents saved, found no instant at which both carried more than 0.1 uA, so no current reaches the pin from VDD there. With the earlier park cell the same runs found both on together on 255 to 0, with the pin near 0.73 V (up to 26 uA at ss_cold and 68 uA at ff_hot), which the pin figure hides because 255 uA is still flowing. The settling times of the exits bench move by at most 3.4 ns, except 0 to 1 and 0 to 128 at ss_cold, which settle faster (28.5 to 10.9 ns and 82.4 to 57.2 ns). The sampled errors move by at most 0.0014 LSB.

The full-scale sweep `signoff sim signoff/shirova.toml fullscale --corner tt,ss_cold,ff_hot -j 1` was run with TP at 16 um before the gate drivers got their final lengths, which do not change DC. It met fs_change (at most 0.0001 LSB) and fs_error (at most 0.069 %). The dac bench (`signoff sim signoff/shirova.toml dac --corner tt -j 1`) met function_typical and function (0.405 LSB) and function_against_dc (0.315 LSB), against 0.402 and 0.312 LSB before.

## Crossings

The locked corners hold each process at its own extremes of supply, temperature and passives. The crossings mix them, and are defined in `records/crossings.toml`, outside signoff/, so CI does not run them:

| Corner | Process | VDD (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|
| ss_hot | ss | 1.7 | 125 | high |
| ff_hot_low_supply | ff | 1.7 | 125 | low |
| ss_cold_high_supply | ss | 1.9 | -40 | high |
| ss_cold_low_passives | ss | 1.7 | -40 | low |
| ff_hot_high_passives | ff | 1.9 | 125 | high |

`make records` runs each block's shortest bench at every crossing, two runs at a time with one core each: fullscale, loop at codes 1, 16 and 255 with the pin at both ends, step, exits, dac and power-up with IREF before and after VDD. It also runs exits and power-up at the locked corners. Every printed figure goes into the generated run log (Records outside CI, run log), and the script fails when a run cannot measure.

Run: `make records` at commit 916056a, whose park cell is the one above. The table gives the deciding figures of each crossing. fs_change reads 0 where the change is below the bench's resolution of 0.1 nA. The dac figures are against code x IREF/8 (code_error) and against each code's DC current (dc_error), and the nine large steps of the dac sequence are 0 to 255, 255 to 0, 1 to 255 (twice), 255 to 1 (twice), 15 to 255, 1 to 128 and 2 to 192. Each is timed from its clock edge to its last entry into the band, and one still outside the band at its sample is not settled.

| Corner | fs_change (LSB) | fs_error (%) | least PM (deg) | PM at code 1 (deg) | 127 to 128 (ns) | exits: most sourced (uA) | exits: slowest (ns) | code_error (LSB) | dc_error (LSB) | slowest large step to 0.5 LSB (ns) | large steps within 0.1 LSB | power-up, IREF first / late (us) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_hot | 0 | 0.0310 | 74.7 (code 1, pin high) | 74.7 | 10.8 | 2.49 | 158.1 | 1.169 | 1.090 | 950, not settled (step 25) | 3 of 9 | 4.17 / 12.63 |
| ff_hot_low_supply | 0 | 0.0104 | 66.0 (code 1, pin high) | 66.0 | 10.6 | 6.78 | 353.3 | 1.643 | 1.616 | 950, not settled (step 25) | 3 of 9 | 3.88 / 12.28 |
| ss_cold_high_supply | 0 | 0.0442 | 84.6 (code 1, pin high) | 84.6 | 8.4 | 3.81 | 106.0 | 0.280 | 0.167 | 515 (step 27) | 7 of 9 | 5.98 / 11.97 |
| ss_cold_low_passives | 0 | 0.0551 | 69.0 (code 1, pin high) | 69.0 | 4.6 | 2.70 | 82.8 | 0.304 | 0.164 | 506 (step 27) | 6 of 9 | 5.49 / 11.47 |
| ff_hot_high_passives | 0.0001 | 0.0098 | 78.0 (code 1, pin high) | 78.0 | 11.4 | 11.61 | 186.9 | 1.816 | 1.791 | 950, not settled (step 25) | 3 of 9 | 4.01 / 12.84 |

Every row held at every crossing except the dac bench's, which missed at the three hot crossings:

| Corner | function (at most 1 LSB) | function_against_dc (at most 0.5 LSB) | Worst sample | Large steps outside 0.5 LSB at their sample |
|---|---|---|---|---|
| ss_hot | 1.169 | 1.090 | 27, 1 to 255: 256.17 uA against 255.08 uA at DC | 1 to 255 (samples 25 and 27) |
| ff_hot_low_supply | 1.643 | 1.616 | 27, 1 to 255: 256.64 uA against 255.03 uA at DC | 1 to 255 (25 and 27), 2 to 192 (33) |
| ff_hot_high_passives | 1.816 | 1.791 | 27, 1 to 255: 256.82 uA against 255.03 uA at DC | 1 to 255 (25 and 27), 2 to 192 (33) |

These are the slow recovery of VGU after a large step from a low code, found at ff_hot in the review of the first circuit (RV1), and their fix belongs to the core. The cold crossings pass with at least 0.33 LSB to spare. The row function_typical is held at tt alone and is judged at a crossing only because `--corner` replaces each row's corners, so its miss there means nothing of its own.

The loop keeps at least 66 degrees of margin at every crossing, the least at code 1 with the pin at its high end at ff_hot_low_supply. Full scale settles within 0.5 LSB by 6.0 us after VDD reaches 1.7 V when IREF is there first, and by 12.8 us when IREF arrives 6 us after VDD. The exits bench sources at most 11.6 uA (ff_hot_high_passives, 255 to 0).

## With the extracted core and its large-step boost

After the merge of the drawn core with the boost for large steps from low codes (commit bcbab89), the main configuration simulates the extracted core. The dac bench was run again at ff_hot and at the three hot crossings, and the exits bench at the locked corners, two runs at a time (`signoff sim CONFIGURATION dac --corner CORNER -j 1`, and likewise exits). The runs of `make records` above were not repeated.

| Corner | function (at most 1 LSB) | function_against_dc (at most 0.5 LSB) | Slowest large step to 0.5 LSB (ns) |
|---|---|---|---|
| ff_hot | 0.301 | 0.298 | 554 |
| ss_hot | 0.462 | 0.252 | 584 |
| ff_hot_low_supply | 0.435 | 0.323 | 717 |
| ff_hot_high_passives | 0.400 | 0.294 | 671 |

Every large step now settles within 0.5 LSB of its DC current before its sample at these corners, so the dac rows that the crossings missed are met. Steps up from codes 1, 2 and 15 still end outside 0.1 LSB at some of these corners.

The park cell keeps its figures with the extracted core:

| Step | tt sourced (uA) | tt sunk (uA) | tt charge (pC) | ss_cold sourced (uA) | ss_cold sunk (uA) | ss_cold charge (pC) | ff_hot sourced (uA) | ff_hot sunk (uA) | ff_hot charge (pC) |
|---|---|---|---|---|---|---|---|---|---|
| 0 to 1 | 2.77 | 307.9 | 0.228 | 2.51 | 320.1 | 0.283 | 4.40 | 232.1 | 0.191 |
| 1 to 0 | 0.29 | 18.1 | 0.019 | 0.55 | 17.1 | 0.022 | 8.25 | 13.3 | 0.016 |
| 0 to 16 | 2.73 | 320.2 | 0.284 | 1.38 | 335.2 | 0.374 | 4.43 | 234.7 | 0.226 |
| 16 to 0 | 0.35 | 33.7 | 0.077 | 0.49 | 31.2 | 0.081 | 0.17 | 27.6 | 0.073 |
| 0 to 128 | 2.55 | 409.0 | 1.044 | 1.14 | 440.1 | 1.163 | 4.38 | 282.6 | 0.989 |
| 128 to 0 | 2.66 | 165.2 | 0.436 | 0.66 | 171.5 | 0.435 | 3.84 | 128.1 | 0.432 |
| 0 to 255 | 2.53 | 467.8 | 2.248 | 1.03 | 528.8 | 2.358 | 4.41 | 321.1 | 2.314 |
| 255 to 0 | 1.83 | 297.9 | 0.884 | 0.31 | 294.3 | 0.870 | 6.04 | 255.1 | 0.879 |

The exits bench now settles more slowly from code 0 at ff_hot (0 to 1 in 145 ns, 0 to 255 in 213 ns), and 0 to 255 at ss_cold ends 0.41 LSB from 255 uA at its sample, against 0.29 LSB with the schematic core. An exits run at ss_cold on the same tree with the earlier park cell gave 0.41 LSB as well (and 82 uA sourced on 1 to 0), so the change comes with the core, not with the park cell.

## Known answer of the full-scale sweep

The fullscale bench takes its change and output resistance from the sweep vectors in double precision. Its parameter `rleak` adds a resistor from IOUT to VSS, and 1 GOhm must add 0.9 nA (0.0009 LSB) over the pin window at tt, which runs from 0.7 to 1.6 V.

Runs: `signoff sim signoff/shirova.toml fullscale --corner tt --samples 0 -j 1`, once as it is and once with `--at rleak=1e9`, at commit 87ed928 (extracted core). `make records` repeats both.

| Run | fs_change (LSB) | Resolution (LSB) | Rout (MOhm) |
|---|---|---|---|
| As it is | 1.7952e-05 | 6.5176e-07 | 50133 |
| 1 GOhm from IOUT to VSS | 9.1795e-04 | 6.5176e-07 | 980.44 |

The leak adds 9.000e-04 LSB, or 0.900 nA, and the output resistance falls to that of 1 GOhm in parallel with 50 GOhm. The bench resolves 6.5e-07 LSB (0.65 pA), twice the largest difference between its base sweep and the sweep at ten times tighter tolerances.

## Power-up with IREF first

This section is the design before the power cell. The last section gives the power-up of the design as it is now.

The earlier power-up bench applied IREF as the VDD ramp began, through a source whose compliance ended at VDD. Its pin stayed near 10 mV while VGU's gate capacitance charged, so IREF was fully on once VDD passed about 0.085 V, and IREF "before" VDD was in effect IREF with VDD. At tt, on the schematic core before the core was drawn, feeding that IREF from a supply of its own changed the settling only from 6.02 to 6.00 us. The crossing figures above come from that bench. IREF now has a supply of its own, up within 50 ns, and the VDD ramp starts `iref_lead` later (25 us unless set; a negative lead applies IREF after the ramp began). In 25 us IREF charges VGU until its pin reaches the top of its compliance while VDD is still at 0 V.

Runs: `signoff sim signoff/shirova.toml powerup --corner CORNER --at iref_lead=LEAD --samples 0 -j 1` at commit 87ed928 (extracted core), with LEAD 25e-6 and -6e-6. The power-up time runs from VDD reaching 1.7 V until full scale stays within 0.5 LSB.

| Corner | IREF 25 us first: VDD at 90 % of IREF (V) | Pin as VDD passes 0.1 V (V) | Power-up (us) | IREF 6 us after the ramp began: power-up (us) | Final current (uA) |
|---|---|---|---|---|---|
| tt | 0 | 1.8 | 2.87 | 10.77 | 255.18 |
| ss_cold | 0 | 1.7 | 2.47 | 10.45 | 255.33 |
| ff_hot | 0 | 1.9 | 3.54 | 11.12 | 255.06 |

With IREF first, the units start from a VGU at the top of IREF's compliance. Once VDD has reached 1.7 V the pin sinks a peak of 0.90 mA (ss_cold) to 1.86 mA (ff_hot), and stays above 300 uA for 0.7 to 1.2 us, which a load sees as a pulse of up to seven times full scale. While VDD is still at 0 V, the bench's pin source at 1.2 V drives 3.3 to 6.6 mA into IOUT. We take this to be the drain junction of the park cell's PMOS gate device, the only p-type device on IOUT, whose well sits at VDD. A load that holds the pin up before VDD is applied would do the same.

## Reference leg without its switch copy

Case DR3 of the design review expected the missing switch drop in the reference leg to cost 0.3 to 1.3 % of full scale with SUM near 0.2 V. The planted fault `tests/faults/reference_switch_copy_removed.patch` deletes RS and puts the four reference cascode devices straight on the reference drains. It is not among the configuration's faults, because it fails no row.

Runs: a copy of the project at commit 87ed928 with the patch applied (`patch -p1`) and `make netlist` rerun, then `signoff sim signoff/shirova.toml fullscale --corner CORNER --schematic --samples 0 -j 1` in the copy and in the project. The patch changes the schematic core, so both sides run with `--schematic`. Every error below is positive.

| Corner | SUM (V) | fs_error (%) | fs_error without the copy (%) | Unit minus reference drain (mV) | The same without the copy (mV) |
|---|---|---|---|---|---|
| tt | 0.465 | 0.095 | 0.079 | 7.8 | 5.1 |
| ss_cold | 0.538 | 0.153 | 0.127 | 14.4 | 10.7 |
| ff_hot | 0.376 | 0.043 | 0.030 | 0.13 | -2.3 |

Without the copy the reference drains rise by the switch drop, 2.4 to 3.6 mV. At tt and ss_cold they already sit 7.8 and 14.4 mV below the unit drains, so the fault brings the two closer and lowers the error by 0.013 to 0.026 %. The worst error with the fault is 0.127 % at ss_cold, well inside the 0.3 % limit, so with SUM at 0.375 V or more the case of DR3 does not arise.

## Unit mismatch

The unit_mismatch bench (project row unit_mismatch, at most 1.2 % at every corner) places 64 unit cells on the VGU of the core. Each cell (`shirova_unit`) is an array unit, W = 8 and L = 6, with a switch pair of its own at the array's 0.5 um per unit. Every switch is on and every drain is held at SUM's level by a voltage-controlled source that copies SUM. The core's loop stays closed, with an ideal 255 uA sink standing in for the array. The deck switches the kit's mismatch on (MC_MM_SWITCH) and resets, so the draw follows the run's seed option (1), and it prints the sample sigma of the 64 currents over their mean.

Runs: `signoff sim signoff/shirova.toml unit_mismatch -j 1` at commit 87ed928.

| Corner | SUM (V) | Mean current (uA) | Sigma over mean (%) |
|---|---|---|---|
| tt | 0.467 | 0.998 | 0.781 |
| ss_cold | 0.544 | 0.998 | 0.917 |
| ff_hot | 0.374 | 0.998 | 0.628 |

With 64 cells the sigma is itself known to about 9 % (one standard error).

## Random full-scale error

The stretch row fs_error_spread (aim at most 1 %) runs the fullscale bench over 16 mismatch samples at tt, with signoff's `samples = 16` and `statistic = "3sigma"`, and judges the signed full-scale error at 1.2 V at its mean plus and minus three sigma.

Run: `signoff sim signoff/shirova.toml fullscale --corner tt -j 2` at commit 87ed928 (extracted core).

| Figure | Value |
|---|---|
| Signed fs_error over the 16 samples | -0.369 to 0.699 % |
| Sigma | 0.382 % |
| Mean less and plus three sigma | -0.915 and 1.378 % |

The row misses its aim at 1.378 %. The eight reference units alone give about 0.28 % of sigma from the unit spread at tt (0.781 % over the square root of 8, the array's 255 units adding little), and the rest is not broken down here. Sample 13's tight sweep fell back on gmin stepping and a transient operating point at 25 of its 91 points and took about 25 minutes, against a few minutes for a sample without such trouble.

## Large steps

Each large step of the dac sequence, timed from its clock edge to its last entry into a band about the new code's DC current, and "not within" where it is still outside the band at its sample, 950 ns after the edge. Run: `signoff sim signoff/shirova.toml dac --corner tt,ss_cold,ff_hot -j 2` by `make plots` at commit b451b8b (extracted core with the large-step boost, schematic array), tabulated with `python3 benches/dac_table.py` from each corner's run log.

### tt

| Large step | to 0.5 LSB (ns) | to 0.1 LSB (ns) |
|---|---|---|
| 0 to 255 (sample 0) | 132.0 | 189.0 |
| 255 to 0 (sample 1) | 20.6 | 68.6 |
| 1 to 255 (sample 25) | 107.3 | 152.4 |
| 255 to 1 (sample 26) | 50.7 | 191.3 |
| 1 to 255 (sample 27) | 106.3 | 121.5 |
| 15 to 255 (sample 29) | 172.5 | 948.1 |
| 255 to 1 (sample 30) | 50.7 | 193.0 |
| 1 to 128 (sample 31) | 109.6 | 243.5 |
| 2 to 192 (sample 33) | 113.2 | 203.9 |

### ss_cold

| Large step | to 0.5 LSB (ns) | to 0.1 LSB (ns) |
|---|---|---|
| 0 to 255 (sample 0) | 107.2 | 910.2 |
| 255 to 0 (sample 1) | 22.4 | 70.4 |
| 1 to 255 (sample 25) | 101.0 | 150.4 |
| 255 to 1 (sample 26) | 50.2 | 168.6 |
| 1 to 255 (sample 27) | 99.0 | 150.0 |
| 15 to 255 (sample 29) | 138.1 | 735.8 |
| 255 to 1 (sample 30) | 50.2 | 168.7 |
| 1 to 128 (sample 31) | 90.5 | 95.6 |
| 2 to 192 (sample 33) | 90.8 | 98.7 |

### ff_hot

| Large step | to 0.5 LSB (ns) | to 0.1 LSB (ns) |
|---|---|---|
| 0 to 255 (sample 0) | 238.6 | 912.3 |
| 255 to 0 (sample 1) | 18.2 | 66.2 |
| 1 to 255 (sample 25) | 483.5 | not within by 950.0 |
| 255 to 1 (sample 26) | 152.8 | 159.8 |
| 1 to 255 (sample 27) | 554.3 | not within by 950.0 |
| 15 to 255 (sample 29) | 89.0 | not within by 950.0 |
| 255 to 1 (sample 30) | 152.8 | 159.8 |
| 1 to 128 (sample 31) | 189.1 | not within by 950.0 |
| 2 to 192 (sample 33) | 206.8 | not within by 950.0 |

At ff_hot every step up from codes 1, 2 and 15 is within 0.5 LSB by 560 ns but not within 0.1 LSB at its sample: what remains is the slow decay of the reference gate line after the dip on SUM, which the boost shortens but cannot remove (see the design failures). The worst sample against its own DC current is 128 to 255 at ff_hot, 0.30 LSB low.

Two of the hot crossings are now project rows of `signoff/shirova.toml` that CI runs:
`function_against_dc_ff_low_supply` (ff_hot at 1.7 V, 0.32 LSB) and `function_against_dc_ss_hot`
(ss_cold at 125 C, 0.25 LSB), from `signoff sim signoff/shirova.toml dac -j 5` on the commit that
adds them. The third, ff at 1.9 V and 125 C with the passives high, stays here, because `--at`
cannot move the passives.

## Power-down, the NMOS pass gate and the supply detector

The design now has the power cell (supply detector and power-down clamps), the register's EN input with its eight-edge wake count, the pin's NMOS-only pass gate, and drivers whose pull-ups are 0.25 um long. Every run below is one of `make records` at commit ed09702, whose log, with every figure that each run printed, is `doc/records_log.md`. The crossings come from `records/crossings.toml`; the power-up and exits runs at tt, ss_cold and ff_hot from `signoff/shirova.toml`. Every run measured. Two crossing runs of the sleep bench report the row `pd_supply` as missed, because the crossing configuration holds every row at every crossing and that row carries the 0.1 uA limit of the typical corner: at ff, 125 C they read 0.44 uA (1.7 V) and 0.61 uA (1.9 V), against the 2 uA that the row `pd_supply_hot` sets at 125 C.

Each block's shortest bench at the crossings (the dac column also gives the configuration's own crossing rows at 125 C and at 1.7 V; the power-up peak is the pin current averaged over 100 ns):

| Crossing | fs_change (LSB) | fs_error (%) | PM 16, 255 (deg) | PM code 1 (deg) | 127 to 128 (ns) | dac vs DC (LSB) | wake-up (us) | sourced entering power-down (uA) | EN low: supply (uA), pin (nA) | VDD at 0: pin (pA) | detector threshold (V), edges | power-up peak, IREF 25 us first / with VDD / 6 us late (uA) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_hot | 4.2e-06 | 0.081 | 92.6 | 72.1 | 7.1 | 0.34, 0.34 (temp 125), 0.34 (vdd 1.7) | 11.3 | 1.14 | 0.0583, 0.11 | 337 | 1.08, 1 | 255.9 / 255.9 / 255.7 |
| ff_hot_low_supply | 5.3e-06 | 0.042 | 79.7 | 60.6 | 6.9 | 0.40, 0.40 (temp 125), 0.40 (vdd 1.7) | 10.3 | 2.17 | 0.441, 0.11 | 288 | 1.10, 1 | 255.8 / 255.8 / 255.1 |
| ss_cold_high_supply | 6.2e-06 | 0.103 | 105.5 | 84.4 | 4.9 | 0.07, 0.28 (temp 125), 0.09 (vdd 1.7) | 10.3 | 1.64 | 0.00039, 0.0017 | 1.9 | 1.45, 1 | 255.9 / 255.7 / 255.7 |
| ss_cold_low_passives | 5.2e-06 | 0.116 | 86.9 | 66.9 | 4.1 | 0.08, 0.28 (temp 125), 0.08 (vdd 1.7) | 10.3 | 1.16 | 0.00303, 0.003 | 1.9 | 1.44, 1 | 256.0 / 256.2 / 257.2 |
| ff_hot_high_passives | 8.3e-06 | 0.040 | 93.3 | 74.8 | 12.3 | 0.33, 0.33 (temp 125), 0.44 (vdd 1.7) | 10.4 | 2.78 | 0.605, 0.11 | 288 | 1.10, 1 | 255.3 / 255.3 / 255.1 |

Power-up, code 255 waiting, EN tied to VDD, pin at 1.2 V. The raw peak is the nanosecond spike of leaving code 0 at the end of the wake-up, as the pin's charge fills the cascode's drain; with IREF first and VDD at 0 V the pin carries nothing, where it carried 3.3 to 6.6 mA with the transmission gate.

| Corner | IREF | Peak, 100 ns average (uA) | Raw peak (uA) | Power-up time from VDD at 1.7 V (us) |
|---|---|---|---|---|
| tt | 25 us first | 255.6 | 320 | 9.72 |
| tt | with VDD | 255.7 | 321 | 9.72 |
| tt | 6 us after the ramp began | 255.4 | 319 | 9.74 |
| ss_cold | 25 us first | 257.9 | 501 | 10.61 |
| ss_cold | with VDD | 256.2 | 501 | 10.61 |
| ss_cold | 6 us after the ramp began | 256.9 | 501 | 10.70 |
| ff_hot | 25 us first | 255.7 | 323 | 9.84 |
| ff_hot | with VDD | 255.7 | 323 | 9.84 |
| ff_hot | 6 us after the ramp began | 255.1 | 321 | 10.30 |
| ss_hot | 25 us first | 255.9 | 340 | 10.64 |
| ss_hot | with VDD | 255.9 | 340 | 10.64 |
| ss_hot | 6 us after the ramp began | 255.7 | 339 | 10.64 |
| ff_hot_low_supply | 25 us first | 255.8 | 316 | 9.63 |
| ff_hot_low_supply | with VDD | 255.8 | 317 | 9.63 |
| ff_hot_low_supply | 6 us after the ramp began | 255.1 | 315 | 9.89 |
| ss_cold_high_supply | 25 us first | 255.9 | 333 | 9.81 |
| ss_cold_high_supply | with VDD | 255.7 | 333 | 9.81 |
| ss_cold_high_supply | 6 us after the ramp began | 255.7 | 333 | 9.81 |
| ss_cold_low_passives | 25 us first | 256.0 | 509 | 10.57 |
| ss_cold_low_passives | with VDD | 256.2 | 509 | 10.57 |
| ss_cold_low_passives | 6 us after the ramp began | 257.2 | 509 | 10.69 |
| ff_hot_high_passives | 25 us first | 255.3 | 332 | 9.86 |
| ff_hot_high_passives | with VDD | 255.3 | 332 | 9.86 |
| ff_hot_high_passives | 6 us after the ramp began | 255.1 | 329 | 10.23 |

The exits bench (0, 1, 0, 16, 0, 128, 0, 255, 0 into the bench load) with the NMOS pass gate:

| Corner | Most sourced entering code 0 (uA) | Most sourced leaving it (uA) | Sunk on 0 to 1 / 0 to 255 (uA) | Charge 0 to 255 (pC) |
|---|---|---|---|---|
| tt | 2.27 | 3.42 | 81 / 319 | 2.11 |
| ss_cold | 1.16 | 2.67 | 74 / 500 | 2.30 |
| ff_hot | 3.03 | 4.33 | 78 / 323 | 2.42 |
| ss_hot | 0.86 | 2.62 | 82 / 337 | 2.70 |
| ff_hot_low_supply | 1.90 | 3.32 | 79 / 317 | 2.32 |
| ss_cold_high_supply | 1.65 | 3.74 | 83 / 334 | 2.15 |
| ss_cold_low_passives | 1.16 | 2.66 | 72 / 508 | 2.20 |
| ff_hot_high_passives | 3.03 | 4.33 | 78 / 332 | 2.74 |

Entering code 0 sources at most 3.0 uA, against up to 11 uA with the transmission gate, and leaving it sinks 72 to 83 uA on 0 to 1, against 230 to 320 uA with the transmission gate. The spike on 0 to 255 stays near 320 uA, and 500 uA at ss_cold, where the cascode's drain sits lowest at code 0.
