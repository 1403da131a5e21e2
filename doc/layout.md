# Layout

Every analog cell of Shirova is drawn in Magic by a short script that calls the kit's own device generators from Magic's sky130A technology, places the devices from a table and wires them in straight metal. `make layout` writes the GDS of each cell into `build/layout/`, and nothing the scripts draw is committed. Each drawn cell has a configuration of its own in `signoff/` (kind analog, the three corners) with DRC, LVS, extraction and one row on that cell alone, and the main configuration simulates every analog cell extracted (capacitance only).

| Cell | Script | Size (um) | Own row |
|---|---|---|---|
| `shirova_core` | `layout/shirova_core.py` | 144 x 100 | `core_phase_margin`, `reference_return` |
| `shirova_array` | `layout/shirova_array.py` | 165 x 180 | `array_group_spread`, `vssc_agreement` |
| `shirova_power` | `layout/shirova_power.py` | 167 x 63 | `power_detector_threshold` |
| `shirova_dump` | `layout/shirova_cells.py` | 114 x 34 | `dump_offset` |
| `shirova_park` | `layout/shirova_cells.py` | 91 x 36 | `park_break_before_make` |
| `shirova_driver` | `layout/shirova_cells.py` | 18 x 15, placed 19 times | `driver_crossing` |

The substrate is one net in Magic's extraction, so two metal nets that both touch taps are shorted in LVS. In every cell only VSS touches the substrate taps (the generators' guard rings) and only VDD the n-well taps. VSSC and the array's rail and spine nodes are never tied to a tap.

The cells are placed but not wired to each other. `layout/shirova_floorplan.py` puts them side by side for the picture below and for the reference's distance from the array (see "The reference against the array").

![The drawn cells placed side by side, not wired](shirova_floorplan.png)

## Core

The core (`shirova_core`) is drawn by `layout/shirova_core.py` from its `PLACEMENT` table.

![The drawn core](shirova_core.png)

### Floor plan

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

### Ports

Every port is a metal4 rail that runs across the core, labelled at its left edge.

| Port | Rail width (um) |
|---|---|
| VSSC | 4.0 |
| VSS, VDD | 2.0 |
| VCAS | 1.6 |
| IREF, VGU, SUM, CD, VBN, VCASG | 0.6 |

### Reference return

A capacitance-only extraction sees no resistance in the reference's source wiring, yet every ohm shared by the eight reference sources lifts VGU by 8 uV. The script therefore works out that resistance from its own geometry and prints it. The figure is the rise of the worst reference source above the VSSC port per ampere of reference current. Each stage from the source stripes to the rail (metal1 stripe, via1, metal2 bar, via2, metal3 strap, via3) is weighted by the share of current that its busiest element carries. The VSSC rail adds each strap's share times its distance from the port. Sheet and via resistance are the kit's high resistor corner at 125 C, with the models' width bias, so the one figure covers every corner.

| Part | Ohm |
|---|---|
| Source stripes to the VSSC rail | 0.76 |
| VSSC rail to the port | 0.42 |
| Total, row `reference_return` (at most 2) | 1.18 |

`python3 layout/shirova_core.py --straps` prints the figure alone. In the configuration, the same command also reads the extracted netlist and fails unless it finds as many reference devices as the straps serve.

### Checks

`signoff run signoff/shirova_core.toml` runs the kit's KLayout DRC deck and Magic's rules, LVS with netgen, capacitance extraction, the two rows and the planted fault. The loop row simulates the extracted core alone, with the array replaced by a bench sink at SUM and the pin by a source at the cascode drain.

| Check | Result |
|---|---|
| DRC, KLayout deck and Magic | no violation |
| LVS | 39 devices and 10 ports match |
| Extraction | 1250 fF of wiring |
| `core_phase_margin`, codes 16 and 255, both pin ends | 80.8 deg worst (ff_hot, code 16, pin high), at least 55 |
| `reference_return` | 1.18 Ohm, at most 2 |
| Fault `reference_source_on_vss` | caught by LVS |

### In the whole circuit

The extracted reference drain (RD) sat 10 mV lower than in the schematic at tt when the core was first drawn. The cause is the reference cascode RC. It is drawn as four devices of 2 um like the replica cascode RPC, while the schematic had one device of 8 um, which the kit's models take from another width bin. At 8 uA and tt, four 2 um devices need 13 mV more gate-source voltage than one 8 um device. The drawn pair is the true match, so the offset must be taken up in the replica's sizes.

### Adding devices

A device is one row of `PLACEMENT`: its name, model, finger width, length, row (`B` or `T`), left edge, the nets of its stripes from left to right and the gate net of each finger. All fingers must share one gate net, except a first or last finger whose gate is tied to its outer stripe (a diode or a dummy). A new net gets its own rail in the band, which moves the top row and the capacitors up. The bottom row is full up to the output cascode, and the top row has free room right of x = 88 um, clear of the capacitors. A one-finger device narrower than about 1.6 um has no room to stack its two metal2 bars, so it takes the option `flat`, which puts them side by side. A new device must also be added to `cells/shirova_core.sch`, or LVS fails.


## Unit array

The array (`shirova_array`) is drawn by `layout/shirova_array.py` on the floor plan that the schematic and the model use, and `cells/gen_array.py` takes its bit order and its wire pieces from that script, so the schematic, the model and the layout cannot drift apart.

![The drawn unit array](shirova_array.png)

### Floor plan

The array is 18 bands at a 10 um pitch: a dummy row, rows 0 to 15 from the top, and another dummy row. Each row is one generated device of 18 fingers (W = 8 um, L = 6 um, exactly the reference's) in its own guard ring, with a dummy finger at each end, so every active finger has a finger on both sides and a dummy row or another row above and below it. A segment fills a whole row with shared sources. Segment k sits in row 7, 9, 6, 10, 5, 11, 4, 12, 3, 13, 2, 14, 1, 15, 0 (k = 0 to 14), so consecutive segments pair up about the centre and a linear gradient across the rows cancels in pairs.

The four bits and the spare dummy share the centre row 8. On one diffusion, neighbouring fingers share a stripe, so a drain stripe belongs to two fingers of one group. The bit row therefore goes in drain pairs over positions 0 to 15:

| Positions | Group | Centroid (positions) |
|---|---|---|
| 0 to 3, 12 to 15 | bit 18 (8 units) | 7.5 |
| 4, 5, 10, 11 | bit 17 (4 units) | 7.5 |
| 6, 7 | bit 16 (2 units) | 6.5 |
| 8 | bit 15 (1 unit) | 8.0 |
| 9 | spare dummy, gate off, drain on bit 15's stripe | |

The row's middle is 7.5, so bits 17 and 18 sit exactly on it, bit 16 one finger pitch (about 6.3 um) off and bit 15 half a pitch off. At 1 %/mm of current gradient that costs bit 16 under 0.0002 LSB. The centroid of all 255 units falls on the boundary between rows 7 and 8.

Right of the rows lie, in this order, the VGU spine (metal1), the VSS spine (metal3), the SUM spine (metal4), the switch pairs and the DUMP spine (metal4). Each row's switch pair (MON to SUM, MOFF to DUMP, 0.5 um of width per unit, L = 0.15 um) sits at the row's end, and the bit row's four pairs sit side by side in width order. The ON and OFF lines leave on metal2 at the right edge, where the drivers are placed.

### Rails as resistors

Extraction is capacitance only, so a rail drawn as plain metal would come out as an ideal net. Each piece that carries the array's return or its output is instead drawn under the kit's metal-resistor marker, which Magic extracts as a `res_generic` device whose W and L are the drawn ones, and LVS matches it to the schematic's piece of the same size. A marked piece has exactly two ends. What it joins (a row's collecting bar, a spine node) is ordinary metal.

| Piece | Layer, W x L (um) | tt (Ohm) | ss_cold | ff_hot |
|---|---|---|---|---|
| Row source bar to the VSS spine (`RAIL_VSS`) | metal3, 4 x 3 | 0.0347 | 0.0312 | 0.0385 |
| VSS spine between rows (`SPINE_VSS`) | metal3, 8 x 5.2 | 0.0300 | 0.0267 | 0.0335 |
| VGU spine between rows (`SPINE_VGU`) | metal1, 1 x 9.4 | 1.213 | 1.132 | 1.316 |
| Switch drains to the SUM or DUMP spine (`RAIL_SIGNAL`) | metal4, 1.2 x 4 | 0.1566 | 0.1465 | 0.1671 |
| SUM and DUMP spines between rows (`SPINE_SIGNAL`) | metal4, 4.5 x 8 | 0.0822 | 0.0738 | 0.0913 |

`python3 layout/shirova_array.py --pieces --res typ|low|high --temp T` prints these from the kit's sheet resistance and width bias at that resistor corner and temperature, heated from 27 C as ngspice does. VSS enters at row 0's spine node, and VSSC, VGU, SUM and DUMP leave at row 8's. The model bench simulates one test resistor of each geometry at the corner, so the model's wiring terms are these pieces too.

The known answer that ties the drawing to the model is the rise of VSSC over VSS at code 255. The array's own bench (`benches/array_dc.sp`) runs the extracted array with a bench reference of eight units pushing 8 uA into VSSC, and its post script computes the same rise from the model's ladder with the script's pieces and the simulated group currents. They agree within 0.015 % at every corner (row `vssc_agreement`, at most 10 %). The rise itself is 0.04 to 0.05 mV, against about 70 uV with the schematic's earlier estimate of 0.3 Ohm a row rail.

Two resistances stay outside every simulation. Each row's metal2 source bar, which collects the 16 sources before the marked piece, has about 3.5 Ohm end to end, partly strapped in metal3. It is the same in every row, so it moves full scale, not linearity. The via stacks are not counted either.

### Checks

`signoff run signoff/shirova_array.toml` runs DRC, LVS, extraction, the array's bench and the planted fault `tests/faults/array_spare_gate.patch` (the spare dummy's gate left on the row's VGU), which LVS catches. The group spread row takes the largest less the smallest current per unit of the 19 groups over their mean at code 255. Its limit of 1 % keeps the systematic spread under the 1.2 % unit sigma of the INL budget. Bit 15 reads lowest, because its 0.5 um switch drops most.

| Check | tt | ss_cold | ff_hot |
|---|---|---|---|
| `array_group_spread` (at most 1 %) | 0.309 % | 0.572 % | 0.151 % |
| `vssc_agreement` (at most 10 %) | 0.0003 % | 0.0002 % | 0.0145 % |

## Power cell

The power cell (`shirova_power`) is drawn by `layout/shirova_power.py`, with the NMOS devices and the three MIM capacitors in the bottom row, the PMOS devices in the top row and a band of metal4 rails between them. The supply detector's two stacks of four L = 20 um devices (DA1 to DA4 and DL1 to DL4) set the threshold by their match, so they are drawn as two identical four-finger devices, one directly above the other. The detector sits at the left end of both rows, so that its slow nodes (SENSE, STACK, MIRROR and DELAY) have short rails. Rails end at their last strap for the same reason. The first drawing ran every rail across the cell and delayed READY by 1.0 us at tt. With the detector's rails short, READY comes 0.4 to 0.75 us later than on the schematic (1.97 us at tt, 2.84 us at ss_cold after VDD passes the threshold). Its own row, the detector's threshold on the extracted cell, reads at most 1.46 V (ss_cold) against 1.6 V.

## Switch driver, dump follower and park cell

`layout/shirova_cells.py` draws the three small cells from one table each. NMOS devices go in a bottom row and PMOS devices in a top row, every net has a metal4 rail, and each terminal reaches its rail by a metal3 strap.

- The driver is instanced 19 times, so it is a small cell with VDD along the top, VSS along the bottom, IN on the left and ON and OFF on the right. Each NMOS sits under its PMOS.
- In the dump follower, MN5 and MB are interdigitated over two rows of unit fingers (W = 8 um, L = 6 um), and MPD and MPM share one row of four fingers in the order MPD, MPM, MPM, MPD, a common centroid. MF is one row of 53 fingers.
- In the park cell, the logic's NMOS devices sit under their PMOS devices, and the keep-alive KU, the pull-up PK and the pin's gate TN sit under no PMOS, so that PK reaches VDD directly.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| `driver_crossing`, where ON and OFF cross, % of VDD | at least 75 | 82.3 | 82.1 | 83.3 |
| `dump_offset`, DUMP above the summing node's level | at most 200 mV | 123 | 107 | 152 |
| `park_break_before_make`, gap between the pin's gate and the pull-up | at least 0.5 ns | 2.25 | 3.05 | 1.83 |

## The reference against the array

The eight reference devices stay in the core, in their common-centroid block with dummies. The floor plan places the core mirrored, so that the reference block faces the array, with the reference's centroid on the horizontal line through the units' centroid. `python3 layout/shirova_floorplan.py` gives the distance between the two centroids as 91 um. A linear gradient of current across the die shifts every unit against the reference by its slope times that distance, so each 1 %/mm of gradient is a full-scale error of 0.09 %. The kit gives no figure for the gradient. It is the same error at every code, so it does not reach INL, and the production trim removes it with the rest of the full-scale error. Moving the reference's fingers into the array's centre row would bring the distance to nearly zero, but it would split the core's matched reference block from its cascode and switch copy, and it would take the bit row's spare position and end dummies.

## Pictures

`make picture` renders `doc/shirova_core.png`, `doc/shirova_array.png` and `doc/shirova_floorplan.png` with KLayout from the built GDS. They were last made with KLayout 0.30.12 from the layout scripts as committed beside them.
