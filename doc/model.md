# Model

The model gives the current that Shirova sinks at every code from one simulated unit cell, the
array's floor plan and its estimated wiring. It lives in `model/shirova_model.py`. The `model`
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
| V_VSSC, V_row | rise of the reference's source line and of the unit's VSS rail above VSS | ladder of the array's rails and spines, with every unit and IREF flowing in |
| s_ref, s_src | slope of the unit current on VSSC and on its own source and body | ±1 mV steps in the unit-cell deck |
| ΔV_D, s_drain | shift of the unit's drain from SUM's rails and from a group switch that drops unlike the cell's own, and the unit's slope on it | SUM ladder, and one switch of each group's width carrying its group's current in the unit-cell deck |
| F(V) | full-scale current at V over that at 1.2 V | DC sweep of the array at code 255 |

Code 0 sinks nothing, since the pin's gate is open. Every unit conducts at every code, either into
SUM or into DUMP, so the VSS drops do not move with the code and only SUM's do.

The model never reads a group current from the array that it is compared with. Such a comparison
would agree to within the SUM wiring drop whatever the model did, so the array is simulated only
to judge the prediction. The mismatch run gives σ alone, because the fixed seed repeats the same
draw at every corner and its mean would put the prediction off by about σ/8.

Two terms turned out to matter at the 0.1 LSB level. The array's VSS return lifts VSSC by about
70 uV, and the reference's body effect makes s_ref about 25 % larger than |s_src|. Left out, the
model sits 0.11 to 0.13 LSB below the array at full scale. The cell's own switch (W = 0.5 um)
drops more than a segment's (W = 8 um) at the same current density, 6.1 mV against 3.7 mV at
ss_cold, because the kit's narrow device is weaker. Left out, that costs 0.04 LSB at ss_cold.

The gradient coefficients a and b are zero in the bench, because the schematic array has no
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

`signoff sim signoff/shirova.toml model --corner tt,ss_cold,ff_hot -j 2`, extracted core inside
the schematic array. Each corner took 2 to 3 minutes on one core.

| Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| `agree_lsb`, every sixteenth code and 255, pin at 1.2 V | ≤ 0.1 LSB | 0.0001 | 0.0010 | 0.0036 |
| `agree_low_lsb`, `agree_high_lsb`, pin at 0.7 V and VDD − 0.2 V | | 0.0001, 0.0001 | 0.0010, 0.0010 | 0.0036, 0.0036 |
| `inl_3sigma_lsb` | ≤ 0.5 LSB | 0.210 | 0.244 | 0.171 |
| `inl_systematic_lsb` | | 0.025 | 0.026 | 0.023 |
| `dnl_3sigma_lsb` | | 0.153 | 0.177 | 0.125 |
| `sfdr_dbc`, stretch | ≥ 65 dBc | 68.8 | 68.8 | 68.8 |
| `sinad_db` | | 49.7 | 49.7 | 49.7 |
| `unit_sigma_pct` | | 0.78 | 0.92 | 0.63 |
| `glitch_up_fc`, `glitch_down_fc` | | −12.0, −2.1 | −3.3, 1.8 | −32.7, −22.9 |
| `settle_residue_lsb` | | 0.0003 | 0.00002 | 0.0004 |

At ff_hot with the pin at 1.7 V the array sinks 3.6 nA of leakage at code 0, with its pin gate
open, where the model sinks nothing. SFDR stays at the ideal converter's figure,
because the systematic INL is 0.025 LSB and the glitch charge of a few LSB steps is small.

The planted fault `tests/faults/array_units_narrow.patch` draws the array's units 1 % narrower
than the unit cell. Run on a patched copy at the three corners, it put the array 2.6 LSB below
the model at full scale, and `agree_lsb` read 2.56 to 2.66 LSB. The fault's own run of the row
under `signoff run --only faults` read the same.

## Limits

Each row's units share one lumped rail, as in the schematic, so drops along a row are not
modelled. F(V) scales every code alike, so leakage that does not follow the code is left out.
The charge per unit comes from the carry alone and is taken to hold for every transition.
