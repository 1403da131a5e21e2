# Model

The model gives the current that Shirova sinks at every code from one simulated unit cell, the
array's floor plan and its drawn wiring. It lives in `model/shirova_model.py`. The `model`
bench (`benches/model_bench.py`) builds it afresh at each corner from block simulations of its
own, then compares it with the full nominal transistor array and prints the linearity figures.

## Output current

A code turns on a set of groups (15 segments of 16 units, then bits of 1, 2, 4 and 8), and the
current sunk with the pin at V is the sum over the units that are on:

    I(code, V) = F(V) · Σ [ I_cell · (1 + ε + a·y + b·y²) + s_ref·V_VSSC + s_src·V_row + s_drain·ΔV_D ]

| Term | Meaning | Taken from |
|---|---|---|
| I_cell | one unit with its switch on, mismatch off, on the real reference's VGU, drain at SUM's full-scale level with the pin at 1.2 V | unit-cell deck, `benches/model_unit.sp` |
| ε | the unit's relative mismatch, of sigma σ | 64-cell fixed-seed mismatch deck, `benches/unit_mismatch.sp`, mean removed |
| y, a, b | the unit's row less the centre row 8, and a linear and a quadratic gradient of unit current over rows | floor plan in `cells/gen_array.py` |
| V_VSSC, V_row | rise of the reference's source line and of the unit's VSS rail above VSS | ladder of the array's rails and spines, with every unit and IREF flowing in; each piece is a test resistor of the size that `layout/shirova_array.py` draws, simulated at the corner |
| s_ref, s_src | slope of the unit current on VSSC and on its own source and body | ±1 mV steps in the unit-cell deck |
| ΔV_D, s_drain | shift of the unit's drain from SUM's rails and from a group switch that drops unlike the cell's own, and the unit's slope on it | SUM ladder, and one switch of each group's width carrying its group's current in the unit-cell deck |
| F(V) | full-scale current at V over that at 1.2 V | DC sweep of the array at code 255 |

Code 0 sinks nothing, since the pin's gate is open. Every unit conducts at every code, either into
SUM or into DUMP, so the VSS drops do not move with the code and only SUM's do.

The model never reads a group current from the array that it is compared with. Such a comparison
would agree to within the SUM wiring drop whatever the model did, so the array is simulated only
to judge the prediction. The mismatch run gives σ alone, because the fixed seed repeats the same
draw at every corner and its mean would put the prediction off by about σ/8.

Two terms turned out to matter at the 0.1 LSB level while the array was a schematic with
estimated wire pieces. The array's VSS return lifted VSSC by about 70 uV, and the reference's body
effect makes s_ref about 25 % larger than |s_src|. Left out, the model sat 0.11 to 0.13 LSB below
the array at full scale. The drawn rails are shorter and wider, and VSSC now rises 0.04 to 0.05 mV
in the array's own bench, which agrees with the ladder on the layout script's pieces within 0.015 %
(row `vssc_agreement`). The cell's own switch (W = 0.5 um) drops more than a segment's (W = 8 um)
at the same current density, 6.1 mV against 3.7 mV at ss_cold, because the kit's narrow device is
weaker. Left out, that costs 0.04 LSB at ss_cold.

The gradient coefficients a and b are zero in the bench, because the simulated array has no
process gradient and the kit gives no figure for one. The wiring's own gradient, which rises
from row 0, where VSS enters, and bends over toward row 15, enters through the ladder. The tests
give a and b known values.

## Linearity

INL is taken against the line through codes 0 and 255. Its 3 sigma figure is, for each code with
n units on,

    |INL(code)| + 3 σ √(n (255 − n) / 255)

worst over codes and over four pin conditions: 0.7 V, 1.2 V, VDD − 0.2 V and along the bench
load line (3 kOhm to 1.5 V), where each code sits at its own pin voltage. DNL at 3 sigma counts
the units switched on and off at each step apart, so the carry into a segment, 16 units on and 15
off, has the widest spread.

## Spectrum

SFDR is taken from a quantized full-scale sine of 163 cycles in 16384 samples at 1 MS/s
(9.949 kHz), coherently sampled, into the bench load. Each sample is the code's static current
plus the charge of its transition spread over the update period. Because 163 is prime, every
phase of the quantization error is visited once, and an ideal 8-bit converter reaches 68.8 dBc.
With exactly 100 samples a period the error repeats and the same converter reaches only 55 dBc.

The charge comes from a short transient of the analog cells into the bench load, with the register
lines driven from PWL sources with 1 ns edges: code 127, then 128, then 127, each held for 2 us.
Each period's charge is taken against the current settled at the end of its hold, and the two
charges give the charge per unit switched on and per unit switched off. The settling residue is
read 50 ns before the next update.

The spectrum is taken at the nominal array and at one fixed-seed draw of σ (seed 1), and
`sfdr_dbc` is the lower of the two. The output noise is carried from the noise bench's figure at
tt, 110 pA/rtHz at 10 kHz, taken as white up to 500 kHz, which overstates its flicker part. It
enters only `sinad_db`.

## Results

From the CI run on commit 4401c3f (`signoff run signoff/shirova.toml`), with every analog cell
extracted and the model's own unit cell a schematic. Each corner took about 6 minutes, the
full-scale curve and the code sweeps running side by side.

| Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| `agree_lsb`, every sixteenth code and 255, pin at 1.2 V | ≤ 0.1 LSB | 0.0093 | 0.0177 | 0.0159 |
| `agree_low_lsb`, `agree_high_lsb`, pin at 0.7 V and VDD − 0.2 V | | 0.0093, 0.0093 | 0.0177, 0.0177 | 0.0159, 0.0159 |
| `inl_3sigma_lsb` | ≤ 0.5 LSB | 0.200 | 0.234 | 0.163 |
| `inl_systematic_lsb` | | 0.015 | 0.016 | 0.014 |
| `dnl_3sigma_lsb` | | 0.144 | 0.168 | 0.117 |
| `sfdr_dbc`, stretch | ≥ 65 dBc | 68.8 | 68.8 | 68.8 |
| `sinad_db` | | 49.7 | 49.7 | 49.7 |
| `unit_sigma_pct` | | 0.78 | 0.92 | 0.63 |
| `glitch_up_fc`, `glitch_down_fc` | | −11.8, −10.7 | −4.6, −2.3 | −30.1, −28.3 |
| `settle_residue_lsb` | | 0.0004 | 0.0003 | 0.0005 |

The model now sits 0.009 to 0.018 LSB from the extracted array, where it sat within
0.004 LSB of the schematic array. One difference between the two is that the extracted unit devices
carry no `nrs` and `nrd`, while the schematic's and the unit cell's do; the difference was not
split further.

At ff_hot the array sinks 0.11 nA of leakage at code 0, with its pin gate open, where the model
sinks nothing. SFDR stays at the ideal converter's figure,
because the systematic INL is 0.016 LSB and the glitch charge of a few LSB steps is small.

The planted fault `tests/faults/array_units_narrow.patch` draws the array's units 1 % narrower
than the unit cell, in the schematic and in the array's layout script, since the array is
simulated as drawn. In the CI run it put the array 2.6 LSB below the model at full scale, and
`agree_lsb` read 2.58 to 2.64 LSB.

## Limits

Each row's units share one lumped rail, as in the schematic, so drops along a row are not
modelled. F(V) scales every code alike, so leakage that does not follow the code is left out.
The charge per unit comes from the carry alone and is taken to hold for every transition.
