# Shirova

Shirova is an 8-bit current-output DAC for the excitation channel of an industrial sensor
interface on SKY130. It sinks code × IREF/8 from its pin IOUT, which is 0 to 255 uA in 1 uA steps
with the nominal 8 uA reference, and it holds that current while the pin sits anywhere from 0.7 V
to VDD − 0.2 V, with VDD from 1.7 to 1.9 V and the junction from −40 to 125 C. Nothing is trimmed.
An enable input EN powers it down, the pin carries no current into an unpowered supply, and a
supply detector keeps the pin isolated while VDD ramps.

The summed unit currents leave through one output cascode, whose gate is driven by a chain of
three common-source gain stages that locks the summing node SUM (the feedback-gain-stage
regulated cascode of *Accurate Current Mirror with High Output Impedance*, section 2.2). The
first stage is an nfet_01v8_lvt, so SUM stays low enough to leave the cascode headroom at 0.7 V
when slow and cold. A replica path holds the reference mirror's drains at SUM's level.

```
 EN ──► shirova_power: supply detector ── READY ──┐
        and power-down clamps on IREF, VGU, VCAS  ▼
 CODE[7:0], CLK, RST_N ──► shirova_logic: thermometer decoder and 21-bit register (Icarus via d_cosim)
        ▲ SLEEP ◄──────────────┤ 15 segment lines, 4 bit lines                        │ ZERO
                               ▼                                                      ▼
                         19 × shirova_driver ──► ON/OFF ──┐                 keep-alive and output
 IREF ─► reference mirror ── VGU ──► shirova_array: 15 segments of 16 units,  steering at code 0
         8 units, switch copy,        bits of 8, 4, 2, 1, switch pairs         │
         cascode at VCASR ◄─ replica        │ SUM                │ DUMP           ▼
                                            ▼                    ▼
 IOUT ◄── NMOS pass gate ◄───── output cascode ◄── VCAS ◄── gain chain      shirova_dump:
          (off at code 0)       (source at SUM)             (stage 1 lvt on    NMOS follower
                                                            SUM, Miller across from VDD
                                                            stage 3)
```

EN reaches the register through the power cell as READY, which stays low until VDD has passed 1.1 to
1.46 V (tt, ss_cold and ff_hot, without mismatch) for 1.65 to 2.84 us. While READY is low the
register holds code 0 and raises SLEEP, and the power cell's clamps take IREF, VGU and the output
cascode's gate to VSS, so every bias current stops and the pin is isolated. A rising READY takes
effect at the next edge of CLK, and the register then holds code 0, with the keep-alive running, for
eight more edges while the reference settles. With VDD at 0 V the pin meets only an NMOS drain in
the substrate.

The analog leaf cells are xschem schematics in `cells/` (the array's typed out by
`cells/gen_array.py`), and every cell of the IP is drawn in Magic by a short script in `layout/`
from the kit's device generators. The unit cell, which only the benches use, stays a schematic. The levels above them are hand-written SPICE in `spice/`, and
the logic is SystemVerilog in `rtl/`. `doc/layout.md` explains each cell's floor plan and
matching.
What each design choice fixes is kept in `doc/design_review.rst`, and each design failure met on
the way in `doc/failures.md`.

## Results

Every figure below is from `.ci/run` on a fresh clone of commit 4401c3f beside a copy of the
shared documents, with an empty HOME (tests, then `signoff run` on every configuration). It ended
in SIGNOFF PASS for all seven configurations and ran 418 tests. Run again on commit cc3e1c8, which
changes only documents, with nothing else on the machine, it passed the same way in 25 min 15 s on
8 cores, over the 20 minutes aimed at (see below). The main configuration simulates every analog cell drawn and
extracted (capacitance only, the array's rails and spines as metal resistors of their drawn size);
signoff's row lines still say "on the schematic" for the model bench, because the model's own unit
cell is a schematic. The corners are tt (1.8 V, 27 C), ss_cold (1.7 V, −40 C, passives high) and
ff_hot (1.9 V, 125 C, passives low), and the worst one is named.

| Row | Limit | Result | Corner |
|---|---|---|---|
| Full-scale change over the pin window | ≤ 0.1 LSB (stretch 0.02) | 0.0000082 LSB | ff_hot |
| Systematic full-scale error at 1.2 V | ≤ 0.3 % | 0.122 % | ss_cold |
| Random full-scale error at 3 sigma, 64 mismatch samples (stretch project row) | ≤ 1 % | 1.05 %, missed | tt |
| Unit mismatch, sigma(I)/I of 64 unit cells (project row) | ≤ 1.2 % | 0.92 % | ss_cold |
| INL at 3 sigma over the pin window (model) | ≤ 0.5 LSB | 0.23 LSB | ss_cold |
| Model against the transistors, every sixteenth code and 255 | ≤ 0.1 LSB | 0.018 LSB | ss_cold |
| SFDR of a 9.949 kHz full-scale sine at 1 MS/s (model, stretch row) | ≥ 65 dBc | 68.8 dBc | ss_cold |
| 127 to 128 settling | ≤ 400 ns | 12.2 ns | ff_hot |
| Phase margin, codes 16 and 255, both pin ends | ≥ 55 deg | 79.1 deg | ff_hot |
| Phase margin at code 1 (project row) | ≥ 55 deg | 61.9 deg | ff_hot |
| Output noise at 10 kHz, full scale | ≤ 150 pA/rtHz | 110 pA/rtHz | tt |
| Supply current at code 255 | ≤ 150 uA | 57.1 uA | tt |
| Whole circuit, code sequence against code × IREF/8 | ≤ 1 LSB | 0.46 LSB | ss_cold |
| Same samples against their own DC current (project row) | ≤ 0.5 LSB | 0.32 LSB | ff_hot |
| Same, ff at 1.7 V and 125 C (project row, a crossing) | ≤ 0.5 LSB | 0.44 LSB | ff_hot at 1.7 V |
| Same, ss at 1.7 V and 125 C (project row, a crossing) | ≤ 0.5 LSB | 0.44 LSB | ss_cold at 125 C |
| Analog supply current with EN low, CLK stopped (project rows) | ≤ 0.1 uA, ≤ 2 uA at ff_hot | 0.0083 uA, 0.60 uA | ss_cold, ff_hot |
| IOUT leakage with EN low, pin at 0.7 V and VDD − 0.2 V (project rows) | ≤ 1 nA, ≤ 50 nA at ff_hot | 0.0021 nA, 0.11 nA | ss_cold, ff_hot |
| Wake-up, EN high to full scale within 0.5 LSB (project row) | ≤ 20 us | 11.7 us | ss_cold |
| Current sourced out of IOUT entering power-down from 255 (project row) | ≤ 10 uA | 6.9 uA | ff_hot |
| IOUT current with VDD at 0 V, pin at 0.7, 1.2 and 1.9 V (project row) | ≤ 1 uA | 0.00029 uA | ff_hot |
| Peak pin current over a supply ramp, IREF 25 us first, 100 ns average (project row) | ≤ 265 uA | 260.3 uA | ss_cold |
| Supply detector: READY rises once on a slow ramp; its threshold (project rows) | 1; ≤ 1.6 V | 1; 1.46 V | every corner; ss_cold |
| Logic testbench mismatches, codes compared, unknowns after reset | 0, 256, 0 | 0, 256, 0 | Icarus |
| Routed logic: violations, antenna, setup and hold slack | 0, 0, ≥ 0, ≥ 0 | 0, 0, 497 ns, 0.19 ns | slow and fast Liberty |

Each drawn cell also passes its own configuration: DRC with no error in the kit's KLayout deck and
in Magic, an LVS match, extraction, and one row on the cell alone.

| Cell | Area (um²) | Own row | Limit | Result | Corner |
|---|---|---|---|---|---|
| Core | 14,387 | phase margin with a bench current into SUM | ≥ 55 deg | 80.8 deg | ff_hot |
| | | reference source strap and VSSC line | ≤ 2 Ohm | 1.18 Ohm | geometry |
| Unit array | 29,608 | spread of the 19 group currents per unit, code 255 | ≤ 1 % | 0.57 % | ss_cold |
| | | VSSC rise at code 255 against the layout script's pieces | ≤ 10 % | 0.015 % | ff_hot |
| Power cell | 10,457 | supply detector threshold | ≤ 1.6 V | 1.46 V | ss_cold |
| Dump follower | 3,864 | DUMP above the summing node's level | ≤ 200 mV | 152 mV | ff_hot |
| Park cell | 3,280 | break-before-make gap on ZERO's edges | ≥ 0.5 ns | 1.83 ns | ff_hot |
| Switch driver (19 placed) | 267 each | where ON and OFF cross, share of VDD | ≥ 75 % | 82.1 % | ss_cold |

The analog cells take 66,700 um² together (the drivers counted 19 times), and the unwired floor
plan in `doc/layout.md` spans 375 × 252 um.

The four planted faults of the main configuration (thermometer off by one, the second Miller MIM
unit left out, the array's units narrowed in both the schematic and the array's layout script, the
PMOS half of the pin's gate put back in both the park cell's schematic and its layout) were each
caught, and so were the core's reference source strapped to VSS and the array's spare dummy with
its gate on the row's VGU, by LVS. The code sequence includes steps from codes 1, 2 and 15 up to
128, 192 and 255, which the large-step boost in the core settles. The crossings, the code-0
glitches, power-up with IREF with and after VDD, and the power-down benches at the crossings are
run outside CI by `make records` and are in `doc/records.md`; they were last run before the array
and the small cells were drawn. The datasheet is `doc/datasheet.md`, and the model is described in
`doc/model.md`.

CI takes 25 minutes, against the 20 aimed at: the main configuration's spec rows 660 s and its
planted faults 737 s on commit cc3e1c8. The model bench is the longest, about 6 minutes a corner on
the extracted array with its full-scale curve and its code sweeps side by side (11 minutes in
series, which made CI 30 min 7 s on commit e5fd205), once in the spec rows and once more for the
planted fault that narrows the units.
The array's 1,550 coupling capacitors make the default sparse solver's factorisation about 20 times
slower, and KLU, which brought every other bench back to its old time, fails to converge in the
model's tightly toleranced sweeps at ff_hot and ss_cold (`doc/failures.md`).

The release run, `signoff run signoff/shirova.toml --release`, was not repeated for this design;
the stretch row for the random full-scale error is missed, and it is listed with its figure in
`signoff/pending`, together with anything else that is not met.

## Getting started

The machine needs the sign-off command `signoff`, ngspice with its XSPICE d_cosim and Icarus
(`ivlng`), xschem, Magic, netgen, KLayout, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME`, and
the sky130A kit in `$PDK_ROOT`. Only a `SIGNOFF PASS` from `signoff run` is signed off. The
Python and Debian packages that the project uses are listed once, in `requirements.txt`, and
`make deps` installs them; every target below goes through it, and so does `.ci/run`.

Run the main job, the whole circuit's code sequence at the typical corner:

    make dac-tt

After `signoff sim` and its row lines, it prints a table of every sample of the sequence (code,
output current, the same code's DC current, and the error against each in LSB), the worst of each,
and the settling times of the large steps, from the run's own log in `build/signoff/dac-tt/`.

Pass the tests (builds the netlists and the logic first):

    make test

`make signoff` runs `signoff run` on every configuration in `signoff/`, as CI does, and
`make records` makes the runs that CI does not: each block's shortest bench at the crossing
corners of `records/crossings.toml` (full scale, loop gain at codes 1, 16 and 255 at both pin
ends, 127 to 128, exits from code 0, the dac sequence with its large steps, power-up with IREF
before, with and after VDD, power-down and wake-up, the supply detector, and the pin with VDD at
0 V), and the exits and power-up benches at the locked corners, with the full-scale sweep at tt
with and without the 1 GOhm leak of its known answer. It writes every figure into the run log beside
the records, and fails when a run cannot measure. `bash benches/records.sh report` rewrites the log from the last runs.

The datasheet, `doc/datasheet.md`, gives every row at the three corners with the run that made
it. `make plots` redraws its typical curves from runs of `signoff sim` that it starts itself, two
at a time, and `make plots-linearity` draws INL and DNL from the model bench.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | xschem schematics of the analog leaf cells (core, power cell, park cell, array and its unit, driver, dump follower), and the array's generator |
| `layout/` | the scripts that draw the analog cells in Magic, the floor plan that places them side by side, and the one that renders a picture |
| `model/` | the Python model of the converter, built and judged by the model bench |
| `spice/` | hand-written levels above the cells: `shirova_analog` and the top `shirova` with the logic |
| `rtl/`, `tb/`, `flow/` | the register and decoder, its self-checking Icarus testbench, and the stock OpenROAD flow |
| `benches/` | ngspice decks, their stimulus generators and the measurements that read their output |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | tests of the measurements and the logic bench, planted faults in `tests/faults/` |
| `requirements.txt` | every package that `make deps` and `.ci/run` install |
