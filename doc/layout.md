# Core layout

The core (`shirova_core`) is drawn in Magic by `layout/shirova_core.py`. The script calls the kit's own device generators from Magic's sky130A technology, places the devices from its `PLACEMENT` table and wires them in straight metal. `make layout` writes `build/layout/shirova_core.gds`, and nothing the script draws is committed. The array, the park cell, the dump follower and the drivers stay schematics.

![The drawn core](shirova_core.png)

## Floorplan

The NMOS devices and the nulling resistor sit in a row along the bottom and the PMOS devices in a row along the top. Between them is a band of metal4 rails, one per net. In every device the source and drain stripes of a net are joined by a metal2 bar, and metal3 straps run from the bars up or down to the net's rail. The two Miller capacitors CC1 and CC2 (MIM, 30 x 30 um each) are placed over the PMOS row. The core measures 144 x 100 um.

The matched devices are drawn as follows.

| Devices | Arrangement |
|---|---|
| R1 to R8 | Two stacked rows of six fingers, a dummy at each end of each row, sources on VSSC. The dummies are tied to VSSC. |
| RS | Beside the reference block, at the array switches' density. |
| RC and RPC | RC in four quarters around RPC (RC RC RPC RC RC), both at the same density. |
| RPL and S1 | One diffusion in the order RPL S1 S1 RPL. |
| OC | Eight fingers of 25 um. |

The boost devices carry current only on a large step, so they are placed where there was room and are not matched. BDET sits beside RPL and S1 because it copies stage 1's current density (two fingers of 6.5 um at its length). BD1, BM1, BD3 and BPULL fill the bottom row before the output cascode, and BSRC, BD2, BPUSH and BM2 are at the right end of the top row.

IREF and VGU are one metal4 wire. One square of it lies under the kit's metal4 resistor marker and is extracted as `RJOIN`, so the pin and the array's gate line keep their own names in LVS.

## Ports

Every port is a metal4 rail that runs across the core, labelled at its left edge.

| Port | Rail width (um) |
|---|---|
| VSSC | 4.0 |
| VSS, VDD | 2.0 |
| VCAS | 1.6 |
| IREF, VGU, SUM, CD, VBN, VCASG | 0.6 |

## Reference return

A capacitance-only extraction sees no resistance in the reference's source wiring, yet every ohm shared by the eight reference sources lifts VGU by 8 uV. The script therefore works out that resistance from its own geometry and prints it. The figure is the rise of the worst reference source above the VSSC port per ampere of reference current. Each stage from the source stripes to the rail (metal1 stripe, via1, metal2 bar, via2, metal3 strap, via3) is weighted by the share of current that its busiest element carries. The VSSC rail adds each strap's share times its distance from the port. Sheet and via resistance are the kit's high resistor corner at 125 C, with the models' width bias, so the one figure covers every corner.

| Part | Ohm |
|---|---|
| Source stripes to the VSSC rail | 0.76 |
| VSSC rail to the port | 0.42 |
| Total, row `reference_return` (at most 2) | 1.18 |

`python3 layout/shirova_core.py --straps` prints the figure alone. In the configuration, the same command also reads the extracted netlist and fails unless it finds as many reference devices as the straps serve.

## Checks

`signoff run signoff/shirova_core.toml` runs the kit's KLayout DRC deck and Magic's rules, LVS with netgen, capacitance extraction, the two rows and the planted fault. The loop row simulates the extracted core alone, with the array replaced by a bench sink at SUM and the pin by a source at the cascode drain.

| Check | Result |
|---|---|
| DRC, KLayout deck and Magic | no violation |
| LVS | 39 devices and 10 ports match |
| Extraction | 1250 fF of wiring |
| `core_phase_margin`, codes 16 and 255, both pin ends | 80.8 deg worst (ff_hot, code 16, pin high), at least 55 |
| `reference_return` | 1.18 Ohm, at most 2 |
| Fault `reference_source_on_vss` | caught by LVS |

## In the whole circuit

`signoff/shirova.toml` gives the core its layout, so every row of the main configuration simulates the extracted core inside the schematic array. The figures run so far are in the README.

The extracted reference drain (RD) sits 10 mV lower than in the schematic at tt. The unit drains are then 7.1 mV above it rather than 2.1 mV below, against a budget of 3 mV, and the full-scale error goes from 0.035 % to 0.071 % (the row allows 0.3 %). The cause is the reference cascode RC. It is drawn as four devices of 2 um like the replica cascode RPC, while the schematic has one device of 8 um, which the kit's models take from another width bin. At 8 uA and tt, four 2 um devices need 13 mV more gate-source voltage than one 8 um device. The drawn pair is the true match, so the schematic's small offset leaned on that bin difference, and the remaining offset must be taken up in the replica's sizes.

## Adding devices

A device is one row of `PLACEMENT`: its name, model, finger width, length, row (`B` or `T`), left edge, the nets of its stripes from left to right and the gate net of each finger. All fingers must share one gate net, except a first or last finger whose gate is tied to its outer stripe (a diode or a dummy). A new net gets its own rail in the band, which moves the top row and the capacitors up. The bottom row is full up to the output cascode, and the top row has free room right of x = 88 um, clear of the capacitors. A one-finger device narrower than about 1.6 um has no room to stack its two metal2 bars, so it takes the option `flat`, which puts them side by side. A new device must also be added to `cells/shirova_core.sch`, or LVS fails.

## Picture

`make picture` renders `doc/shirova_core.png` with KLayout from the built GDS. It was last made with KLayout 0.30.8 from the layout script as committed beside it.
