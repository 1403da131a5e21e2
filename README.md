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

EN reaches the register through the power cell as READY, which stays low until VDD has passed
1.1 to 1.45 V for 1.4 to 2.5 us. While READY is low the register holds code 0 and raises SLEEP,
and the power cell's clamps take IREF, VGU and the output cascode's gate to VSS, so every bias
current stops and the pin is isolated. A rising READY takes effect at the next edge of CLK, and
the register then holds code 0, with the keep-alive running, for eight more edges while the
reference settles. With VDD at 0 V the pin meets only an NMOS drain in the substrate.

The analog leaf cells are xschem schematics in `cells/` (the array's typed out by
`cells/gen_array.py`), and every cell of the IP is drawn in Magic by a short script in `layout/`
from the kit's device generators. The unit cell, which only the benches use, stays a schematic. The levels above them are hand-written SPICE in `spice/`, and
the logic is SystemVerilog in `rtl/`. `doc/layout.md` explains each cell's floor plan and
matching.
What each design choice fixes is kept in `doc/design_review.rst`, and each design failure met on
the way in `doc/failures.md`.

## Results

Every figure below is from `.ci/run` on a fresh clone of commit e425b13 beside a copy of the
shared documents, with an empty HOME (tests, then `signoff run` on both configurations). It ended
in SIGNOFF PASS for `signoff/shirova.toml` and for `signoff/shirova_core.toml`, ran 346 tests, and
took 14 min 28 s on 8 cores, two of which were running `make records` at the same time. The main
configuration simulates the drawn core as extracted (capacitance only) inside the schematic array,
power cell, park cell, dump follower and drivers, so every analog row below is an extracted-core
figure, although signoff's row lines say "on the schematic" because the other cells are
schematics. The corners are tt (1.8 V, 27 C), ss_cold (1.7 V, −40 C, passives high) and ff_hot
(1.9 V, 125 C, passives low), and the worst one is named.

| Row | Limit | Result | Corner |
|---|---|---|---|
| Full-scale change over the pin window | ≤ 0.1 LSB (stretch 0.02) | 0.0000083 LSB | ff_hot |
| Systematic full-scale error at 1.2 V | ≤ 0.3 % | 0.130 % | ss_cold |
| Random full-scale error at 3 sigma, 16 mismatch samples (stretch project row) | ≤ 1 % | 1.50 %, missed | tt |
| Unit mismatch, sigma(I)/I of 64 unit cells (project row) | ≤ 1.2 % | 0.92 % | ss_cold |
| INL at 3 sigma over the pin window (model) | ≤ 0.5 LSB | 0.24 LSB | ss_cold |
| Model against the transistors, every sixteenth code and 255 | ≤ 0.1 LSB | 0.0042 LSB | ff_hot |
| SFDR of a 9.949 kHz full-scale sine at 1 MS/s (model, stretch row) | ≥ 65 dBc | 68.8 dBc | ss_cold |
| 127 to 128 settling | ≤ 400 ns | 11.4 ns | ff_hot |
| Phase margin, codes 16 and 255, both pin ends | ≥ 55 deg | 79.2 deg | ff_hot |
| Phase margin at code 1 (project row) | ≥ 55 deg | 62.1 deg | ff_hot |
| Output noise at 10 kHz, full scale | ≤ 150 pA/rtHz | 110 pA/rtHz | tt |
| Supply current at code 255 | ≤ 150 uA | 57.5 uA | tt |
| Whole circuit, code sequence against code × IREF/8 | ≤ 1 LSB | 0.42 LSB | ss_cold |
| Same samples against their own DC current (project row) | ≤ 0.5 LSB | 0.28 LSB | ff_hot |
| Same, ff at 1.7 V and 125 C (project row, a crossing) | ≤ 0.5 LSB | 0.40 LSB | ff_hot at 1.7 V |
| Same, ss at 1.7 V and 125 C (project row, a crossing) | ≤ 0.5 LSB | 0.34 LSB | ss_cold at 125 C |
| Analog supply current with EN low, CLK stopped (project rows) | ≤ 0.1 uA, ≤ 2 uA at ff_hot | 0.0071 uA, 0.61 uA | tt, ff_hot |
| IOUT leakage with EN low, pin at 0.7 V and VDD − 0.2 V (project rows) | ≤ 1 nA, ≤ 50 nA at ff_hot | 0.0032 nA, 0.11 nA | tt, ff_hot |
| Wake-up, EN high to full scale within 0.5 LSB (project row) | ≤ 20 us | 11.3 us | ss_cold |
| Current sourced out of IOUT entering power-down from 255 (project row) | ≤ 10 uA | 3.0 uA | ff_hot |
| IOUT current with VDD at 0 V, pin at 0.7, 1.2 and 1.9 V (project row) | ≤ 1 uA | 0.00029 uA | ff_hot |
| Peak pin current over a supply ramp, IREF 25 us first, 100 ns average (project row) | ≤ 265 uA | 257.9 uA | ss_cold |
| Supply detector: READY rises once on a slow ramp; its threshold (project rows) | 1; ≤ 1.6 V | 1; 1.45 V | every corner; ss_cold |
| Logic testbench mismatches, codes compared, unknowns after reset | 0, 256, 0 | 0, 256, 0 | Icarus |
| Routed logic: violations, antenna, setup and hold slack | 0, 0, ≥ 0, ≥ 0 | 0, 0, 497 ns, 0.19 ns | slow and fast Liberty |
| Drawn core alone: phase margin with a bench current into SUM | ≥ 55 deg | 80.8 deg | ff_hot |
| Drawn core alone: reference source strap and VSSC line | ≤ 2 Ohm | 1.18 Ohm | geometry |

The four planted faults (thermometer off by one, the second Miller MIM unit left out, the array's
units drawn 1 % narrow, the PMOS half of the pin's gate put back) were each caught, and so was the
drawn core's reference source strapped to VSS, by LVS. The code sequence includes steps from codes
1, 2 and 15 up to 128, 192 and 255, which the large-step boost in the core settles. The crossings,
the code-0 glitches, power-up with IREF with and after VDD, and the power-down benches at the
crossings are run outside CI by `make records` and are in `doc/records.md`. The datasheet is
`doc/datasheet.md`, and the model is described in `doc/model.md`.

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
