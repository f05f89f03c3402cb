# gm/ID tables: what was swept

`tensyn tables` sweeps the kit's models in ngspice into one set per corner (tt, ss, ff, sf, fs) and
temperature (-40, 27, 125 C), in `build/tables/<corner>_<temp>/`. Sizing predicts from these sets and from
nothing else; the lookup (`tensyn/tables.py`) refuses any query outside them (design review DR4, DR11).

| what | swept |
|---|---|
| devices | `sky130_fd_pr__nfet_01v8`, `sky130_fd_pr__pfet_01v8`, `sky130_fd_pr__pfet_01v8_lvt` (the reference's mirrors): one finger, W = 2 um, nf = 1, no junction area (junctions come from the model card, `tensyn/junction.py`) |
| L | 0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1, 1.5, 2, 3, 4 um (only these are drawn); the lvt pfet from 0.35 um, where the kit's bins start |
| VGS | 0 to 1.8 V by 10 mV (181) |
| VDS | 0.05 to 1.8 V by 50 mV (36) |
| VSB | 0, 0.05, 0.1, 0.2, 0.3, 0.45, 0.6, 0.75 V (0.75: the reference's follower M14 sits at up to 0.65 V) |
| stored per point | ID, gm, gds, gmb, cgg, cgs, cgd (with overlaps, positive), vth (signed), vdsat; float32 rounded to 14 mantissa bits (3e-5 relative); the pfets as magnitudes |
| noise | 15 gate voltages (vth + -0.4 ... +0.5 V, vth at that bias) at each L and each of VDS 0.3, 0.6, 0.9, 1.2 V and VSB 0, 0.2, 0.4 V, at 10 Hz, 1 kHz, 100 kHz, 10 MHz; fit S_id = (8/3) k T g gm + K/f^alpha, read bilinear in VDS and VSB |
| `res_xhigh_po` | widths 0.35, 0.69, 1.41 um, lengths 2, 6, 18 um; body ohms per square and head ohms per end; the card's body tc1, tc2 and tnom read from the hashed model file (`card_factor(T)`) |
| manifest | the request (axes, corner, temperature, finger) and the facts (library path, sha256 over its 119 files, ngspice version, noise sub-grid); a set whose manifest differs is rebuilt |

Runs: one ngspice process per (corner, temperature, device) loads the kit once and loops L (`alterparam`,
`reset`) and VSB (`alter`) over a DC double sweep of VGS and VDS; the resistor has a third process; one thread
each, a folder each under `build/runs/tables/`; raw files are deleted once read.

## Figures

The sets with the noise sub-grid over VDS and VSB (format 3): `tensyn tables --all --jobs 3 --force`,
2026-12-26, 15 sets in 361 s (67 to 78 s a set, of which ngspice 14 to 25 s a device); `du -sh build/tables`
408 MB. The three-device sets before it, with 7 noise points a L at VDS 0.9 V and VSB 0: `python -m tensyn.sweep
--all --jobs 6`, 2026-12-25, 15 sets in 115 s; 405 MB (27 MB a set). The rows below are of the earlier
two-device sets and were not run again.

From `tensyn tables --corner tt --temp 27 --force` and `tensyn tables --all --jobs 2 --force` (and `--jobs 4`),
2026-12-25, on this 8-core machine shared with other runs:

| figure | value |
|---|---|
| loading the kit alone (`python -m tensyn.sweep --load-time`) | 4.2 to 4.9 s |
| one set, tt 27 C, one job | 36 s: nfet 14 s, pfet 14 s, resistor 4 s, Python about 4 s (about 8 kit loads) |
| all 15 sets, 2 jobs | 5 min 14 s (budget: 8 min on 2 cores) |
| all 15 sets, 4 jobs | 2 min 50 s |
| `du -sh build/tables` | 262 MB, 17.5 MB a set (budget for the build folder: 500 MB) |
| largest lookup error against direct ngspice ops, off-grid VGS and VSB (`pytest -s tests/test_tables.py -k off_grid`, tt 27 C, 2026-12-25) | 0.473% (nfet gds), 0.404% (pfet ID) |
| junction capacitance of 10 fingers against ngspice's op (`pytest -s tests/test_junction.py -k ten_fingers`, 2026-12-25) | within 0.01% (largest 0.0092%; drain and source, nfet and pfet, tt at 27 and 125 C) |
| noise fit at nfet L = 0.5 um, VGS = vth = 0.63 V, tt 27 C | g = 2.38, K = 1.64e-19, alpha = 0.84 |

![gm/ID against ID/W and gm/gds against gm/ID, tt 27 C](gmid-tt27.png)

The plot (`make plots`, `python -m tensyn.plots`) is at VDS = 0.9 V, VSB = 0.

## What the sets show that a designer must know

- **The resistor's body has no temperature coefficient in ngspice-45.** The kit's card writes the body of
  `res_xhigh_po` as an expression of its own voltage (the voltage coefficient), and ngspice then drops the
  card's tc1 = -2.47e-3 /K and tc2 = 2.7e-6 /K^2: the body reads 2581.6 ohm per square (0.35 um) at -40, 27
  and 125 C alike; only the heads move. The sets record what ngspice simulates, which is also what sign-off
  judges, and carry the card's coefficients beside it, so `tensyn bias` predicts both; ota5t's reference
  meets the tail row both ways (`designs/ota5t/README.md`).
- The lvt pfet reports a negative vth (in ngspice's n-type sense) at ff and fs 125 C at L 0.35 and 0.5 um
  (about -0.04 and -0.10 V): vth is stored signed. There, at short L, it is already in moderate inversion at
  VSG = 0, so weak inversion is not in its tables.
- The thermal factor g is far from the thesis's 1 (the card uses tnoimod = 1): at tt 27 C and 1 nA a finger or
  more, nfet 1.5 to 4.0, pfet 0.6 to 2.6, lvt pfet 0.65 to 1.7 over the sub-grid. Under 1 nA it falls, to 0.13
  (nfet) and 0.08 (lvt pfet) at the deepest points.
- The noise sub-grid's greatest gm/ID comes within 2% of the DC tables' for the nfet and the lvt pfet, but not
  for pfet_01v8, which peaks only under 0.2 nA a finger: its sub-grid tops out 10 to 44% under (tt 27 C). Under
  about 1 pA a finger the drain noise at 10 MHz is that of the drain and body resistances, which the fit cannot
  follow; at -40 C the deepest point of the longest L sits there and its fit misses by up to 52%.
- The pfets' gm/ID rises again over some tens of mV in moderate inversion (near 17 /V at 27 C); the noise fit
  reads past those points, as the inverse lookup answers the lowest VGS there.
- Quantities are BSIM4's at the internal nodes, behind the kit's source and drain resistances; the axes are
  terminal voltages. At 1 mA a finger they differ by about gm Rs.
- At L = 0.15 um the pfet's total Cgd goes slightly negative in strong inversion (down to -2.7% of cgg at ff);
  such points are stored as 0 and counted in the manifest.
- The pfet's gm/ID rises again below about 1e-3 A/m, where the card's leakage currents take over, and its
  gm/gds has a step near gm/ID = 17 /V at every L; both are the card's, shown as swept.
- The head resistance fitted on drawn L is negative at 0.35 um (-107 ohm at 27 C): the card shortens L by
  0.0592 um. R = rsh L/W + 2 rhead reproduces ngspice within 1% at 27 and 125 C (`tests/test_sweep.py`).

Not run: sets at other supply voltages, any comparison of capacitances with ngspice beyond the sweep's own
check at one point, and the same off-grid points with ID interpolated linearly (so no figure is given for
what log(ID) interpolation gains here).
