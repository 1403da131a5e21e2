# Shirova datasheet

Shirova is an 8-bit current-output DAC for the excitation channel of an industrial sensor interface on SKY130. It sinks code × IREF/8 through its pin IOUT, which is 0 to 255 uA in 1 uA steps from an 8 uA reference, and it is meant to drive an RTD or a bridge. An enable input powers it down to a few nA at room temperature, and with its supply off the pin carries no current into the chip. Its main property is output resistance. Full-scale current holds within about 10 pA while the pin moves from 0.7 V to VDD − 0.2 V. Nothing is trimmed, and every figure below is untrimmed.

The summed unit currents leave through one output cascode, whose gate is driven by a chain of three common-source gain stages that locks the summing node. This is the feedback-gain-stage regulated cascode of *Accurate Current Mirror with High Output Impedance*, section 2.2. A new code is loaded on the rising edge of a 1 MHz update clock.

Every figure in this sheet comes from simulation in ngspice with the kit's SKY130 models. None is from silicon. Each figure names the run that made it (see Runs at the end) and says whether it is from the model, the schematic or the extracted cells. "Extracted" means every analog cell drawn (the core, the unit array, the power cell, the park cell, the dump follower and the switch driver) and extracted with its wiring capacitance, the array's rails and spines as metal resistors of their drawn size, and simulated together. That is how the sign-off configuration simulates the IP. "Extracted core" marks an older run in which only the core was drawn and the other cells were schematics.

## Block diagram

```
 EN ──► power cell: supply detector ── READY ──► register and thermometer decoder ──► 19 switch drivers
        clamps on IREF, VGU, VCAS ◄── SLEEP ──┘   ▲ CODE[7:0], CLK, RST_N                │
                                                                                    │
 IREF ──► reference mirror ── VGU ──► unit array: 15 segments of 16 units, bits of 8, 4, 2, 1 units
          (8 units, cascode)               │ SUM                        │ DUMP
                │                          ▼                            ▼
          replica path          output cascode ◄── gain chain     dump follower
                                      │        (3 stages, Miller)
                                      ▼
 IOUT ◄──────────────── NMOS pass gate (open at code 0)
```

The four MSBs of CODE are decoded into 15 thermometer segments of 16 units each, and the four LSBs switch binary groups of 8, 4, 2 and 1 units. Each group is steered by a differential NMOS switch pair either to the summing node SUM or to the dump node DUMP, which a source follower holds near SUM. The reference mirror runs eight unit devices on IREF, so one unit carries IREF/8. A replica path holds the reference devices' drains at SUM's level, which keeps the reference and the array at the same drain voltage.

At code 0 the pin is isolated by an NMOS pass gate, and a 32 uA keep-alive current runs through the cascode from VDD so that the loop stays at its operating point for the next code.

EN reaches the register through the power cell, whose supply detector raises READY only once VDD has been valid for a short delay. While READY is low the register holds code 0 and raises its SLEEP line, and the power cell then takes IREF, the unit gate line VGU and the cascode's gate to VSS, so every bias current stops and the pin is isolated. A rising READY takes effect at the next rising edge of CLK, and the register holds code 0 for eight more edges while the reference settles.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD | supply | 1.7 to 1.9 V, shared by the analog cells and the logic |
| VSS | ground | |
| IREF | input | reference current, 8 uA into the pin. The pin sits at 0.52 to 0.65 V |
| IOUT | output | sinks code × IREF/8. Must stay between 0.7 V and VDD − 0.2 V while VDD is on; with VDD at 0 V it may sit anywhere up to 1.9 V |
| CLK | input | update clock, 1 MHz. CODE is sampled on the rising edge |
| RST_N | input | asynchronous reset, active low. Clears the register to code 0; the next code is loaded on the eighth rising edge after release |
| EN | input | enable, active high. Low powers the IP down at once; high takes effect at the next rising edge of CLK |
| CODE[7:0] | input | straight binary code, stable around the rising edge of CLK |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply VDD | 1.7 | 1.8 | 1.9 | V |
| Junction temperature | −40 | 27 | 125 | C |
| Reference current IREF | | 8 | | uA |
| IOUT voltage | 0.7 | | VDD − 0.2 | V |
| Update rate | | 1 | | MHz |

Only IREF = 8 uA has been simulated. The figures are taken at three corners:

| Corner | Process | VDD (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|
| tt | typical | 1.8 | 27 | typical |
| ss_cold | slow | 1.7 | −40 | high |
| ff_hot | fast | 1.9 | 125 | low |

Min and Max in the tables below are the least and greatest of the three corners, and Typ is tt. The dynamic and linearity figures use the bench load of 3 kOhm returned to 1.5 V with 10 pF at the pin. DC figures hold the pin at the stated voltage with a source.

## Electrical characteristics

LSB is 1 uA. The Limit column gives the specification's limit, or the project's own where the row is marked so. A figure in the Source column refers to the Runs table.

### DC accuracy

| Parameter | Conditions | Min | Typ | Max | Unit | Limit | Source |
|---|---|---|---|---|---|---|---|
| Full-scale current | code 255, IOUT = 1.2 V | 255.016 | 255.155 | 255.311 | uA | | R15, extracted |
| Systematic full-scale error | against 255/8 × IREF, IOUT = 1.2 V | 0.006 | 0.061 | 0.122 | % | ≤ 0.3 | R15, extracted |
| Random full-scale error, 3 sigma | 64 mismatch samples, IOUT = 1.2 V, tt | | 1.05 | | % | ≤ 1 (project, stretch, missed) | R15, extracted |
| Full-scale change over the pin window | code 255, IOUT 0.7 V to VDD − 0.2 V | 0.0000048 | 0.0000051 | 0.0000082 | LSB | ≤ 0.1 (stretch 0.02) | R15, extracted |
| Output resistance | least-squares slope of the same sweep | 140 | 228 | 266 | GOhm | | R1, extracted |
| Current at code 1 | IOUT at the bench load | 1.0004 | 1.0004 | 1.0034 | uA | | R15, extracted |
| Current at code 0 | IOUT at 0.7 V and at VDD − 0.2 V, worst | 0.0015 | 0.0016 | 0.110 | nA | | R15, extracted |
| INL, 3 sigma | worst over the pin window | 0.163 | 0.200 | 0.234 | LSB | ≤ 0.5 | R15, model |
| DNL, 3 sigma | worst over the pin window | 0.117 | 0.144 | 0.168 | LSB | | R15, model |
| Model against transistors | every sixteenth code and 255, IOUT = 1.2 V | 0.0093 | 0.0093 | 0.0177 | LSB | ≤ 0.1 | R15, model against extracted |
| IREF pin voltage | code 255, IOUT = 1.2 V | 0.522 | 0.593 | 0.651 | V | | R15, extracted |
| Reference return resistance | worst reference source to the VSSC port, per ampere of reference current | | | 1.18 | Ohm | ≤ 2 (project row) | R15, drawn geometry |
| Array's VSS return, VSSC above VSS | code 255, eight bench units as the reference | 0.041 | 0.047 | 0.052 | mV | | R15, extracted array alone |

The full-scale change and the output resistance come from the sweep vectors that the fullscale bench writes, solved at the deck's own DC tolerances. The sign-off row takes the change from the same vectors in double precision, and the bench also prints its own resolution, about 0.1 pA (0.0000001 LSB) at tt, found from a second sweep ten times tighter. The output resistance is the least-squares slope over the window. Since the pin's pass gate became a single NMOS with its gate at VDD, it cascodes the output once more, and the current moves by at most 8.2 pA over the window (ff_hot), where it moved 105 pA with the transmission gate.

The code-1 current is the dac bench's DC operating point with the register lines driven directly, and it sits 0.5 to 3.4 nA above 1 uA. The code-0 current is the sleep bench's, awake at code 0 (see Power-down).

A capacitance-only extraction sees no resistance in the reference's source wiring, where every ohm shared by the eight reference sources lifts full scale by 0.012 to 0.015 %. The layout script therefore computes that resistance from the drawn straps at the kit's highest metal and via resistance at 125 C, so the one figure covers every corner.

### Dynamic performance

| Parameter | Conditions | Min | Typ | Max | Unit | Limit | Source |
|---|---|---|---|---|---|---|---|
| Settling, 127 to 128 | from the clock edge to within 0.5 LSB | 5.5 | 9.4 | 12.2 | ns | ≤ 400 | R15, extracted |
| Settling of the large steps, worst | to within 0.5 LSB of the new code's DC current | 304 | 304 | 702 | ns | | R15, extracted |
| Settling of the large steps, worst | to within 0.1 LSB | not within at 950 ns | not within at 950 ns | not within at 950 ns | ns | | R15, extracted |
| Code sequence against code × IREF/8 | dac sequence, each code read 50 ns before the next edge | 0.27 | 0.27 | 0.46 | LSB | ≤ 1 | R15, extracted |
| Code sequence against each code's DC current | same samples | 0.12 | 0.12 | 0.32 | LSB | ≤ 0.5 (project row) | R15, extracted |
| Peak current sourced out of IOUT | steps into and out of code 0 | 2.67 | 3.42 | 4.33 | uA | | R8, extracted core |
| Peak current sunk, leaving code 0 | 0 to 255 | 319 | 319 | 500 | uA | | R8, extracted core |
| Glitch charge, 0 to 255 | | 2.11 | 2.11 | 2.42 | pC | | R8, extracted core |
| SFDR | 9.949 kHz full-scale sine at 1 MS/s into the bench load | 68.8 | 68.8 | 68.8 | dBc | ≥ 65 (stretch) | R15, model |
| Power-up time, IREF 25 us before VDD | from VDD at 1.7 V to full scale within 0.5 LSB | 9.72 | 9.72 | 12.00 | us | | R15, extracted |
| Power-up time, IREF with VDD | same | 9.72 | 9.72 | 10.61 | us | | R7, extracted core |
| Power-up time, IREF 6 us late | same | 9.74 | 9.74 | 10.70 | us | | R7, extracted core |

The large steps are the nine steps of the dac sequence from or to a low code: 0 to 255, 255 to 0, 1 to 255 twice, 255 to 1 twice, 15 to 255, 1 to 128 and 2 to 192. Each is timed from its clock edge to its last entry into the band, and the worst step at each corner is given.

| Corner | Worst to 0.5 LSB | Still outside 0.1 LSB at the sample |
|---|---|---|
| tt | 1 to 255, 304 ns | 1 to 255 (twice), 2 to 192 |
| ss_cold | 1 to 255, 476 ns | 0 to 255, 1 to 255 (twice), 2 to 192 |
| ff_hot | 1 to 255, 702 ns | 1 to 255 (twice), 1 to 128, 2 to 192 |

Every large step is within 0.5 LSB of its DC current at its sample at every corner. The steps up from code 1 are slowest, because the units' channel charge disturbs the gate line VGU and the reference takes about a microsecond to restore it. With every cell extracted the steps settle more slowly than with the schematic array, where every large step at tt was within 0.1 LSB after 748 ns; the cause was not traced further. The two steps from 1 to 255 end 0.28 and 0.32 LSB high at ff_hot, which is also the worst sample of the sequence against its DC current. The glitch figures of code 0 are those of the exits bench. The peak sourced current lasts about a nanosecond and comes from the charge of the pass gate, and the peak sunk on leaving code 0 is the pin's charge filling the cascode's drain for a fraction of a nanosecond.

The glitch charge includes about 2 ns of the old code's current before the switches move, so it reads about 0.5 pC even for a clean step out of 255.

### Loop stability

| Parameter | Conditions | Min | Typ | Max | Unit | Limit | Source |
|---|---|---|---|---|---|---|---|
| Phase margin, codes 16 and 255 | IOUT at 0.7 V and at VDD − 0.2 V, worst of the four | 79.1 | 91.3 | 103.1 | deg | ≥ 55 | R15, extracted |
| Phase margin, code 1 | both pin ends, worst of the two | 61.9 | 70.8 | 84.3 | deg | ≥ 55 (project row) | R15, extracted |
| Phase margin of the core alone, codes 16 and 255 | both pin ends, worst of the four | 80.8 | 92.6 | 106.0 | deg | ≥ 55 (project row) | R15, extracted core alone |
| Unity-gain frequency | codes 1, 16 and 255, both pin ends | 3.4 | 4.4 to 5.2 | 6.3 | MHz | | R15, extracted |
| Low-frequency loop gain | codes 1, 16 and 255, both pin ends | 85.5 | 88.9 to 89.6 | 90.4 | dB | | R15, extracted |

The loop gain is taken at the cascode gate by Tian's two injections, with the bench load returned so that the pin sits at the end of its window. The core's own row runs the extracted core without the array, which a bench sink from SUM stands in for, and holds the cascode's drain with a source. The least margin is at code 1 at ff_hot, where the summing node's pole is lowest.

### Noise and supply

| Parameter | Conditions | Min | Typ | Max | Unit | Limit | Source |
|---|---|---|---|---|---|---|---|
| Output current noise | 10 kHz, code 255, IOUT held at 1.2 V | 104.5 | 109.8 | 115.0 | pA/rtHz | ≤ 150 at tt | R5, extracted |
| Output current noise | same, schematic core | | 109.8 | | pA/rtHz | ≤ 150 | R6, schematic |
| Supply current, analog cells and drivers | code 255, where it is lowest, IOUT = 1.2 V | 56.62 | 57.11 | 60.93 | uA | ≤ 150 at tt | R15 (tt) and R9, extracted |
| Supply current of the logic | 1 MHz clock | 1.26 | | 1.55 | uA | | R10, routed logic |

Each unit steered to DUMP draws its current from VDD through the dump follower. The supply current therefore rises by about IREF/8 for each code below 255. At code 0 it is about the full-scale current plus the 32 uA keep-alive above the code-255 figure.

Output noise is from a .noise analysis with the pin held by an ideal source, so the load's own noise is left out. The reference mirror dominates, because its noise reaches the output multiplied by about 255/8. ngspice has no periodic noise analysis and the switches are static in .noise, so the figure is an estimate for a circuit that is clocked at 1 MHz. The extracted and schematic cores give the same 109.8 pA/rtHz at tt.

The logic runs behaviourally in Icarus during the whole-circuit benches, so the supply bench sees no logic current. The logic's own figure is the total power of the routed register and decoder from the flow's power report, divided by the supply of the Liberty corner: 1.26 uA at the slow corner (1.6 V, −40 C) and 1.55 uA at the fast corner (1.95 V, −40 C). The report uses the flow's default switching activity. At tt the IP therefore draws about 58.5 uA at code 255. At ff_hot the analog figure went from 66.9 to 61.4 uA when the drivers' pull-ups became 0.25 um long, because at 0.15 um they leaked about 0.3 uA each.

### Power-down, power-up and the unpowered pin

| Parameter | Conditions | Min | Typ | Max | Unit | Limit | Source |
|---|---|---|---|---|---|---|---|
| Supply current of the analog cells, EN low | CLK stopped, inputs static, IREF = 8 uA, IOUT = VDD − 0.2 V | 0.0068 | 0.0068 | 0.60 | uA | ≤ 0.1 at tt, ≤ 2 at ff_hot (project rows) | R15, extracted |
| IOUT leakage, EN low | worst of IOUT = 0.7 V and VDD − 0.2 V | 0.0019 | 0.0019 | 0.11 | nA | ≤ 1 at tt, ≤ 50 at ff_hot (project rows) | R15, extracted |
| IOUT leakage at code 0, awake | IOUT = 0.7 V | 0.0007 | 0.0007 | 0.109 | nA | | R15, extracted |
| IOUT leakage at code 0, awake | IOUT = VDD − 0.2 V | 0.0015 | 0.0016 | 0.110 | nA | | R15, extracted |
| IOUT current with VDD at 0 V | EN, CLK, CODE and IREF at 0, IOUT at 0.7, 1.2 and 1.9 V, worst | 0.0019 | 0.0026 | 0.29 | nA | ≤ 1000 (project row) | R15, extracted |
| Wake-up time | EN rising with code 255 waiting, to within 0.5 LSB of full scale | 10.3 | 10.3 | 11.7 | us | ≤ 20 (project row) | R15, extracted |
| Peak current sourced out of IOUT, entering power-down | EN falling at code 255 | 3.2 | 5.0 | 6.9 | uA | ≤ 10 (project row) | R15, extracted |
| Peak IOUT current during power-up, 100 ns average | IREF 25 us before VDD, EN high, code 255, IOUT = 1.2 V | 255.70 | 257.24 | 260.25 | uA | ≤ 265 (project row) | R15, extracted |
| Peak IOUT current during power-up, raw | same, the spike of leaving code 0 | 327 | 482 | 763 | uA | | R15, extracted |
| Supply detector threshold, rising VDD | VDD ramp over 500 us, EN high, no mismatch | 1.11 | 1.31 | 1.46 | V | ≤ 1.6 (project row) | R15, extracted power cell alone |
| Supply detector release, falling VDD | same | 0.99 | 1.20 | 1.36 | V | | R15, extracted power cell alone |
| READY delay after the threshold | VDD ramp over 2 us | 1.65 | 1.97 | 2.84 | us | | R15, extracted power cell alone |
| EN falling to READY low | | 2.15 | 2.66 | 3.53 | ns | | R15, extracted power cell alone |
| Supply current of the power cell, awake | EN high | 0.36 | 0.55 | 0.74 | uA | | R15, extracted power cell alone |
| Supply current of the logic, CLK stopped | leakage of the routed register | 0.000078 | | 0.00065 | uA | | R10, routed logic |
| Supply current of the logic, CLK at 1 MHz | routed register | 1.26 | | 1.55 | uA | | R10, routed logic |

The power-down rows are operating points of the analog cells with the register's lines held by sources at code 0 and SLEEP high, so the register's own current is not in them. That comes from the flow's power report (R10) at its slow and fast Liberty corners, both at −40 C, so the leakage figure holds for cold silicon only. With CLK running at 1 MHz in power-down the IP draws about 1.3 to 1.6 uA, almost all of it the register's clock, so a user stops CLK for the lowest figure.

The wake-up time runs from EN rising to the last exit of the pin current from the 0.5 LSB band around full scale. It holds the supply detector's delay (1.5 to 2.8 us), the wait for the next clock edge, eight edges of code 0 while VGU charges from IREF and settles, and the settling of code 255. Power-down from code 255 sinks at most 255.7 uA as the cascode's gate is pulled down, and sources at most 6.9 uA for a few nanoseconds (ff_hot). With the park cell drawn, the pin gate's drain-to-source coupling carries the jump of the cascode's drain to the pin, which the slower pull-up drive in the park cell holds to that figure (Design failures).

In the power-up run VDD ramps from 0 to its corner value in 2 us, 25 us after IREF has been applied, with EN tied to VDD and code 255 waiting. IREF charges VGU to 1.7 to 1.9 V while VDD is off, but the pin meets only the pass gate's NMOS drain in the substrate, so it sinks nothing. As VDD comes up the clamps discharge VGU, and the register wakes once READY is up. The peak is taken on the pin current averaged over 100 ns, about three time constants of the bench load. The raw peak is the nanosecond spike of leaving code 0, as the pin's charge fills the cascode's drain, which every exit from code 0 makes (Dynamic performance).

### Logic

| Parameter | Result | Limit | Source |
|---|---|---|---|
| Violations after detailed routing, antenna violations | 0, 0 | 0, 0 | R10 |
| Worst setup slack, slow and fast corners, 5 % derate | 496.5 ns | ≥ 0 | R10 |
| Worst hold slack, same | 0.19 ns | ≥ 0 | R10 |
| Testbench mismatches against its reference model | 0 | 0 | R12 |
| Codes compared | 256 | ≥ 256 | R12 |
| Unknown outputs after reset | 0 | 0 | R12 |

## Typical curves

The curves are drawn by `doc/plots.py` (`make plots`), which starts its own runs of `signoff sim` and writes the pictures beside itself. They are generated files and are committed with the script.

![Full-scale current over the pin window](fullscale.png)

*Full-scale current against pin voltage at code 255, as the change from its value at 1.2 V. Run R1, every analog cell extracted. The legend gives each corner's current at 1.2 V.*

![Step from 127 to 128](step_127_128.png)

*Output current on the step from 127 to 128 into the bench load, as the distance from the final current. Run R2, every analog cell extracted, logic in Icarus. The dotted lines are the 0.5 LSB band. On this step the four binary groups turn off and the eighth segment turns on, and the pin current dips by up to 20 LSB for about a nanosecond at that edge.*

![Step from 1 to 255](step_1_255.png)

*Output current on the step from code 1 to 255 (sample 25 of the dac sequence), as the distance from the DC current of 255, on a scale that is linear within 1 LSB and logarithmic outside. Run R3, every analog cell extracted, logic in Icarus. The dashed line is the sampling instant, 50 ns before the next edge. The ringing in the first 100 ns is the gain chain's large-step boost, which rings while it is on (Design failures, section "Large steps from low codes left up to 1.45 LSB at ff_hot"). The slow tail at ff_hot is the recovery of the gate line VGU.*

![Loop gain and phase](loop.png)

*Loop gain and phase of the gain chain at codes 1, 16 and 255 with the pin at 0.7 V (solid) and at VDD − 0.2 V (dashed), at each corner. Run R4, every analog cell extracted. The legend gives each phase margin.*

![Output noise spectrum](noise.png)

*Output current noise density at code 255 with IOUT held at 1.2 V. Run R5, every analog cell extracted. The dotted line marks 10 kHz.*

![INL and DNL](linearity.png)

*INL and DNL against code at the pin condition that sets each worst figure, with the 3 sigma envelope of unit mismatch. Run R14, model, on an earlier commit, before the array was drawn; the bit row's order and the wire pieces have changed since, and the INL and DNL figures in the table are R15's. The steps at multiples of 16 codes are where a segment takes over from the bits, whose units sit in another row behind narrower switches.*

## Layout

Every analog cell is drawn in Magic by a script in `layout/`, checked by DRC and LVS in its own sign-off configuration, and extracted with its wiring capacitance (`doc/layout.md`). The cells are placed side by side in the floor plan below but are not wired to each other, and the logic is placed and routed on its own by the OpenROAD flow.

| Cell | Drawn size (um) | Area from LVS (um²) | Instances |
|---|---|---|---|
| Core (`shirova_core`) | 144 × 100 | 14,387 | 1 |
| Unit array (`shirova_array`) | 165 × 180 | 29,608 | 1 |
| Power cell (`shirova_power`) | 167 × 63 | 10,457 | 1 |
| Dump follower (`shirova_dump`) | 114 × 34 | 3,864 | 1 |
| Park cell (`shirova_park`) | 91 × 36 | 3,280 | 1 |
| Switch driver (`shirova_driver`) | 18 × 15 | 267 | 19 |
| All analog cells | | 66,666 | |

The areas are LVS's figures from R15. The unwired floor plan spans 375 × 252 um (94,600 um²).

![The drawn cells placed side by side](shirova_floorplan.png)

*The drawn cells placed side by side and not wired: the array in the middle with the 19 drivers at its right, the core at its left, mirrored so that the reference block faces the array, and the power cell, the dump follower and the park cell below. Rendered from the GDS by `make picture`.*

![The drawn unit array](shirova_array.png)

*The drawn unit array, 165 × 180 um: 16 rows of 18 unit fingers between two dummy rows, the spines at the right with the switch pairs between them. Rendered from its GDS by `make picture`.*

![The drawn core](shirova_core.png)

*The drawn core, 144 × 100 um. The NMOS devices sit along the bottom, the PMOS devices along the top and the two Miller capacitors over the PMOS row.*

## Application notes

### Load line and compliance

The pin must stay between 0.7 V and VDD − 0.2 V at every code that is used. For a load R returned to a voltage V_R, the pin sits at V_R at code 0 and at V_R − 255 uA × R at full scale. So V_R may be at most VDD − 0.2 V, which is 1.5 V at the lowest supply, and then R may be at most (1.5 V − 0.7 V) / 255 uA, about 3.1 kOhm. The bench load of 3 kOhm to 1.5 V takes the pin from 1.5 V down to 0.735 V, close to both ends. A Pt100 RTD near 100 to 180 Ohm moves the pin by less than 50 mV at full scale, so it can be returned anywhere within the window.

Inside the window the current changes by at most 8.2 pA at full scale (R15), far below an LSB, so the load line does not enter the accuracy. Outside the window nothing has been simulated. The output cascode was sized for 0.15 V of drain-source voltage with the pin at 0.7 V at ss_cold, and at ff_hot the full-scale curve already bends up near VDD − 0.2 V.

The dynamic figures and the loop's margins hold for the bench load of 3 kOhm and 10 pF, whose time constant is 30 ns. Other loads have not been simulated.

### IREF and its pin

IREF takes 8 uA into the pin from the integrator's reference source. The pin sits at the reference devices' gate-source voltage, 0.52 V at ff_hot to 0.65 V at ss_cold (R15), so the source needs compliance from about 0.5 V up. The benches' own source has compliance only up to VDD. Full scale is 255/8 times IREF, so any error, drift or noise of IREF appears at the output multiplied by 31.9. The figures above assume an exact 8 uA. Every bias current in the IP is a copy of IREF and no block is self-biased, so with IREF absent the IP draws no bias current and IOUT sinks nothing.

### Code 0

RST_N clears the register to code 0, and code 0 can also be written at any time. At code 0 the NMOS pass gate isolates the pin, and the 32 uA keep-alive runs from VDD through the cascode's drain. The pin then sinks only leakage, 0.7 to 3 pA at tt and ss_cold and 0.11 nA at ff_hot, at either end of the pin window (R15). The gate's enables are break-before-make, so the pull-up from VDD does not drive the pin. At code 0, VDD supplies the keep-alive and, through the dump follower, every unit's current (see Noise and supply).

Leaving code 0 is a small step for the loop, because the chain has stayed at its operating point. The first code after 0 therefore settles like any other step. The pin sees a sunk spike on the exit and a smaller sourced one on the entry (R8), each lasting a nanosecond or less.

### Power-down

EN low powers the IP down at once, without a clock edge. The register clears to code 0 and raises SLEEP, the pass gate isolates the pin, and the power cell takes IREF, VGU and the cascode's gate to VSS. IREF then flows into the power cell's switch, so the reference source keeps its load, with the pin at 4 to 7 mV (R15). EN high takes effect at the next rising edge of CLK, and the first code is loaded on the eighth edge after that, so with CLK at 1 MHz the pin reaches full scale 9.4 to 11.3 us after EN rises. A code written during those edges is held back until then. In power-down the analog cells draw a few nA at room temperature and 0.6 uA at ff_hot, and the register draws its clock current unless CLK is stopped.

### Power-up

VDD and IREF may come up in either order, and EN may be tied to VDD. The power cell's supply detector holds READY low until VDD has passed 1.11 to 1.46 V for 1.65 to 2.84 us, and the register holds code 0 with SLEEP high until then. The threshold's range holds at the three corners without mismatch. Mismatch moves the threshold up as well as down. At fs, 1.7 V and −40 C, READY can stay low with VDD at 1.7 V, and the IP then does not wake. With VDD at 0 V the pin carries at most 0.29 nA anywhere up to 1.9 V (R15), because the only device on it is the pass gate's NMOS, whose drain sits in the substrate.

In the power-up bench VDD ramps from 0 in 2 us, RST_N is released 1 us into the ramp, CLK runs from 1.5 us into the ramp and code 255 waits. With IREF applied 25 us before VDD, the pin never sinks more than 260.3 uA averaged over 100 ns, and full scale is within 0.5 LSB 9.7 to 12.0 us after VDD reaches 1.7 V (R15). With IREF applied with VDD or 6 us after the ramp began, the peak was at most 256.9 uA and full scale within 0.5 LSB 9.7 to 10.7 us after VDD reached 1.7 V in R7, a run with the core alone drawn. The whole-circuit benches release RST_N at 4 us and load their first code at 14.5 us, 12.5 us after the ramp ends.

### Untrimmed accuracy and the production trim

The systematic full-scale error is 0.006 to 0.122 % (R15), well inside the specification's 0.3 %. It follows the offset of the unit drains above the reference drains, which is 7.4 mV at tt, 14.7 mV at ss_cold and −0.9 mV at ff_hot in R15, because the replica path does not hold the two exactly equal. The random part comes from mismatch between the eight reference devices and the 255 units. Its 3 sigma figure over 64 mismatch samples at tt is 1.05 % (R15), a sigma of 0.32 %. A linear gradient across the die adds 0.09 % of full scale for each 1 %/mm, because the reference's centroid lies 91 um from the units' (`doc/layout.md`). To this the integrator adds the tolerance of IREF itself.

A production trim of full scale will follow. It corrects gain only, so it must span the systematic error, the 3 sigma random error and IREF's tolerance together, and its step must be finer than the accuracy that it aims for. For example, to hold full scale within 0.1 LSB (0.04 %) the step must be at most about 0.08 % of full scale. The trim cannot improve INL or DNL, which come from the spread of the units and stay as the model gives them.

## Runs

The simulations used the main sign-off configuration, with one ngspice thread a run. R15 is the CI run, `.ci/run` on a fresh clone of commit 4401c3f (commit e5fd205, with the same benches, gave the same figures), which runs `signoff run` on every configuration in `signoff/`: the main one with every analog cell extracted, and each drawn cell's own. R1 to R5 are the runs of `make plots` on commit e5fd205, two at a time, and R9 was run on that commit too. R7 and R8 are those of `make records` on commit ed09702, R6 was run on commit 9834fd0 and R14 on commit 5a872db, all three before the array and the small cells were drawn. R12 was run on commit ed09702. R10 ran the flow (`python3 flow/run.py`) on commit 6a8c26f, the register with EN, its sleep line and the wake count, and its supply and leakage currents are the report's total and leakage power over the Liberty corner's supply. In the table, "three corners" stands for `--corner tt,ss_cold,ff_hot`.

| Run | Command | Simulated |
|---|---|---|
| R1 | `signoff sim signoff/shirova.toml fullscale`, three corners (`make plots`) | every analog cell extracted |
| R2 | `signoff sim signoff/shirova.toml step`, three corners (`make plots`) | every analog cell extracted, logic in Icarus |
| R3 | `signoff sim signoff/shirova.toml dac`, three corners (`make plots`) | every analog cell extracted, logic in Icarus |
| R4 | `signoff sim signoff/shirova.toml loop --at code=1,16,255 --at pin_high=0,1`, three corners (`make plots`) | every analog cell extracted |
| R5 | `signoff sim signoff/shirova.toml noise`, three corners (`make plots`) | every analog cell extracted |
| R6 | `signoff sim signoff/shirova.toml noise --corner tt --schematic` | schematic core |
| R7 | the powerup bench with `--at iref_lead=25e-6`, `0` and `-6e-6` at three corners, in *Records outside CI*, section "Power-down, the NMOS pass gate and the supply detector" | extracted core, the other cells schematics, logic in Icarus |
| R8 | the exits bench at three corners in *Records outside CI*, section "Power-down, the NMOS pass gate and the supply detector" | extracted core, the other cells schematics, logic in Icarus |
| R9 | `signoff sim signoff/shirova.toml supply --corner ss_cold,ff_hot` | every analog cell extracted, logic in Icarus |
| R10 | `make flow`, the kit's stock OpenROAD flow at its slow and fast Liberty corners | routed logic |
| R12 | `signoff sim signoff/shirova.toml logic` | register and decoder in Icarus |
| R14 | `signoff sim signoff/shirova.toml model`, three corners (`make plots-linearity`) | model built on the unit cell and the extracted core, against the extracted core in the schematic array |
| R15 | `.ci/run`: `signoff run` on `signoff/shirova.toml` (every bench and row at its corners, the spread over 64 mismatch samples at tt, the planted faults) and on the configurations of the core, the array, the power cell, the dump follower, the park cell and the driver | every analog cell extracted; each drawn cell alone in its own configuration; the model built on the unit cell against the extracted cells |

The model and its bench are described in the *Shirova model* document. The stretch row for the random full-scale error reads 1.05 % at three sigma about the mean of 64 mismatch samples at tt against its aim of 1 % in R15. Over 16 samples it read 1.50 % in the previous CI run, which had only the core drawn.
