# ota5t: hand sizing (step 1 of the plan)

The stage of "A CAD Tool for the Optimal Synthesis of Input Stage Differential Amplifier", chapter 6: an
`nfet_01v8` pair M1/M2, a `pfet_01v8` mirror load M3 (diode) / M4, a tail M5. The beta-multiplier reference
is a later step; until then a stand-in bias feeds the tail: R1 (`res_xhigh_po_0p35`, 8 segments of 8.5 um)
from `vdd_bias` into the diode M6, mirrored 8:1 into M5 and 1:1 into the spare sinks M7, M8. Every finger is
2 um wide; every L is on the plan's grid. `design.toml` holds the devices (hand-written); `spec.toml` the
targets, `vcm_v` and the nominal currents.

Sized for the least power that meets the binding table with the margins of `spec.toml` (noise 10%, UGB 10%),
the tail taken from the noise and UGB rows (plan, sections 4 step 1, 7 and 8), not from leftover power.
Figures marked (op) are from `tests/cases/op_noise.sp` on the schematic at tt, 27 C; `tests/test_hand_sizing.py`
holds each of them to the digits printed here; k T at 300 K = 4.14e-21 J.

## Arithmetic

1. **UGB row, eq. 6.1.** gm_i >= 2 pi UGB C_out. Aim 33 MHz (10% over 30), C_out = 0.5 pF + about 50 fF
   of drains and wiring: gm_i >= 2 pi * 33e6 * 0.55e-12 = 114 uS at the worst corner. The pair runs in weak
   inversion (gm/ID = 197.6 uS / 8.59 uA = 23.0 /V (op) at 27 C), whose gm/ID falls as 1/T: at 125 C about
   23.0 * 300/398 = 17.3 /V, so ID >= 114/17.3 = 6.6 uA a side, a tail of at least 13.2 uA.
2. **Noise row, eqs. 6.2 and 6.9.** Aim 18 nV/rtHz (10% under 20), 324 nV^2/Hz. The kit's channel noise
   is larger than the thesis's 2/3 kT factor: this sizing took one factor g = 2.0 on eq. 6.2, fitted from
   the pair's simulated thermal noise. The tables' noise fit at each device's own L and gm/ID gives
   g = 1.94 for the pair (L 0.5 um, 23.0 /V) and 1.53 for the load (L 2 um, 7.5 /V); with those, eq. 6.2
   reads 16.53 nV/rtHz of thermal noise against 16.68 simulated (`tests/test_hand_sizing.py`). Flicker of pair and load at 10 MHz (4.9 nV (op), 24 nV^2) and the tail and bias path (about
   14 nV^2) leave a thermal budget of about 286 nV^2. With g in eq. 6.9 and gm_l/gm_i = 0.33 (below):
   gm_i = 16 kT g (1 + gm_l/gm_i) / (3 IRN^2) = 16 * 4.14e-21 * 2.0 * 1.33 / (3 * 286e-18) = 205 uS,
   ID = 205/23.0 = 8.9 uA a side, a tail of about 17.8 uA. **The noise row binds** (17.8 uA against 13.2 uA
   for UGB); the tail is set to 17 uA (8 x 2.2 uA less the mirror's VDS error), which simulates 17.8 nV/rtHz.
3. **Gain row, eq. 6.3.** Ad = gm_i/(gds_2 + gds_4) = 197.6/(1.52 + 0.13) = 120 (op); the ac bench reads
   119. L = 0.5 um for the pair is four times the row's 30 V/V, so the shortest L that keeps the flicker term
   small; W = 32 fingers of 2 um holds it in weak inversion (gm/ID 23 /V).
4. **Load.** M3/M4 at L = 2 um, 4 fingers: VSG = 1.24 V, in strong inversion, so gm_l/gm_i = 64.8/197.6 =
   0.33 (op) keeps its noise share small; the larger gate (W*L = 16 um^2) than L = 1 um, 2 fingers gave an
   offset sigma of 1.33 mV against 1.77 mV (40 samples each, `signoff sim ... offset --schematic`), for the
   stretch row, at about 8 MHz less UGB.
5. **Common mode.** `vcm_v = 0.95` V: the fixture holds vout at vcm, so M1's VDS = V(nd) - V(tail) and the
   tail's VDS = V(tail). Over the 15 corner-temperatures of a probe run, VDS - VDsat stayed at least 0.128 V
   for M1 (sf, -40 C) and 0.143 V for M5 (fs, -40 C); at 1.0 V M1's margin fell to 0.086 V.
6. **Bias stand-in.** I_ref = (VDD - VGS6)/R1 = (1.8 - 0.69)/R1; 8 x 8.5 um / 0.35 um = 194 squares give
   about 500 kohm (2.58 kohm per square as the tables read it, with the card's shortened length), 2.22 uA (op).
   The tail mirror is 8:1 (M5 8 fingers, M6 1, both L = 2 um), the spares 1:1. In simulation the tail stays
   within -7% to +9% from -40 to 125 C because ngspice-45 gives the resistor's body no temperature
   coefficient (the gm/ID tables' notes); with the card's -0.25%/K put back by hand the tail reads +33% at
   125 C, outside the +/-25% row (`tensyn:res_xhigh_po_tc` in the pending list). The beta-multiplier
   reference of step 4 must be designed against the card's coefficient, not the simulator's flat body.
7. **Power.** 1.8 V * (17.1 + 2.2 + 2 x 2.25) uA = 1.8 V * 23.8 uA = 42.8 uW, under half the 100 uW row
   (the power bench reads 42.96 uW on the schematic, below).
8. **Halved tail (fault of the specification, item 3).** At 8.5 uA the UGB falls to 22 to 30 MHz over all 15
   points (`signoff sim ... ac --schematic` on a copy with the patch), so the UGB row catches it.

## Figures on the schematic

`signoff sim signoff/ota5t.toml BENCH --schematic`, 2026-12-25, all corners the binding table names:

| row | limit | worst | where |
|---|---|---|---|
| power | <= 100 uW | 42.96 uW | tt 27 C |
| Ad | >= 30 V/V | 101.5 | ff 125 C |
| UGB | >= 30 MHz | 39.96 MHz | ss 125 C |
| noise at 10 MHz | <= 20 nV/rtHz | 17.81 | tt 27 C |
| tail current | +/-25% of 17 uA | +6.9% (-5.4% at the other end) | fs 125 C |
| spare current (stretch) | +/-25% of 2.2 uA | +9.2% | sf 125 C |
| offset sigma (stretch) | <= 2 mV | 1.33 mV | tt, 40 samples |

## Figures after extraction

`signoff run signoff/ota5t.toml -v`, 2026-12-25 (SIGNOFF PASS; the rows the binding table names, and the
project's own rows of `signoff/ota5t.toml`):

| row | limit | worst | where |
|---|---|---|---|
| power | <= 100 uW | 42.96 uW | tt 27 C |
| Ad | >= 30 V/V | 101.4 | ff 125 C |
| UGB | >= 30 MHz | 36.20 MHz | fs 125 C |
| noise at 10 MHz | <= 20 nV/rtHz | 17.98 | tt 27 C |
| tail current | +/-25% of 17 uA | +9.19% (-6.80% at the other end) | sf 125 C |
| area | <= 3000 um^2 | 1116.1 um^2 | drawn |
| fixture guard (project) | <= -100 dB | -289.3 dB | ss |
| spare A, spare B (project, each) | +/-25% of 2.2 uA | +9.16% (-3.67% at the other end) | sf 125 C |
| offset sigma (stretch) | <= 2 mV | 1.26 mV | tt, 40 samples |

Not measured: the startup stretch row (no startup bench until the reference of step 4).
