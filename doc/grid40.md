# The grid of 40 (use case 1)

Written by `tensyn verify tests/cases/grid40.csv --jobs 6 --doc doc/grid40.md`, 2026-12-26, at e1339ec, 125 s with 6 job(s) on 8 cores.

n_feasible = 22, n_sized_meeting_spec = 22, n_sized_missing_spec = 0, n_within_15pct = 22, n_refused_confirmed = 18, n_refused_unconfirmed = 0, n_errors = 0; share = 100.0% (use case 1 holds at 90%). A refusal is confirmed only when the designs nearest to meeting it by the tables (at most 3) are simulated and none meets all three figures; a refusal with nothing to simulate is unconfirmed, and an unconfirmed refusal counts as a miss. Of the 22 sized, 22 meet their specification in simulation and 0 miss it; each is sized at the default margin of 3% on Ad, UGB and noise or at the largest share of it that the tables reach (the margin column).

| row | power (uW) | Ad | UGB (MHz) | noise (nV/rtHz) | outcome | margin (%) | Ad pred/sim | UGB pred/sim | noise pred/sim | worst error |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 50 | 10 | 1 | 5 | refused (noise), confirmed; met from 336.6 uW |  | nearest simulated: Ad 104, UGB 57.4, noise 12.6 |  |  |  |
| 2 | 50 | 10 | 1 | 20 | sized | 3 | 11.82 / 11.84 | 82.78 / 82.69 | 18.82 / 18.86 | noise_nv -0.2% |
| 3 | 50 | 10 | 100 | 5 | refused (ugb), confirmed; met from 336.6 uW |  | nearest simulated: Ad 104, UGB 57.4, noise 12.6 |  |  |  |
| 4 | 50 | 10 | 100 | 20 | refused (ugb), confirmed; met from 55.7 uW |  | nearest simulated: Ad 19, UGB 92.1, noise 14.5 |  |  |  |
| 5 | 50 | 60 | 1 | 5 | refused (noise), confirmed; met from 336.6 uW |  | nearest simulated: Ad 104, UGB 57.4, noise 12.6 |  |  |  |
| 6 | 50 | 60 | 1 | 20 | sized | 3 | 62.12 / 62.15 | 84.67 / 84.83 | 18.39 / 18.44 | noise_nv -0.3% |
| 7 | 50 | 60 | 100 | 5 | refused (ugb), confirmed; met from 336.6 uW |  | nearest simulated: Ad 104, UGB 57.4, noise 12.6 |  |  |  |
| 8 | 50 | 60 | 100 | 20 | refused (ugb), confirmed; met from 57.74 uW |  | nearest simulated: Ad 54.2, UGB 90.1, noise 15.2 |  |  |  |
| 9 | 89 | 10 | 1 | 5 | refused (noise), confirmed; met from 336.9 uW |  | nearest simulated: Ad 88.6, UGB 82.6, noise 9.5 |  |  |  |
| 10 | 89 | 10 | 1 | 20 | sized | 3 | 12.2 / 12.19 | 134.7 / 134.3 | 16.9 / 17.05 | noise_nv -0.8% |
| 11 | 89 | 10 | 100 | 5 | refused (noise), confirmed; met from 336.9 uW |  | nearest simulated: Ad 88.6, UGB 82.6, noise 9.5 |  |  |  |
| 12 | 89 | 10 | 100 | 20 | sized | 3 | 12.2 / 12.19 | 134.7 / 134.3 | 16.9 / 17.05 | noise_nv -0.8% |
| 13 | 89 | 60 | 1 | 5 | refused (noise), confirmed; met from 336.9 uW |  | nearest simulated: Ad 88.6, UGB 82.6, noise 9.5 |  |  |  |
| 14 | 89 | 60 | 1 | 20 | sized | 3 | 62.06 / 62.09 | 147.3 / 148.2 | 13.46 / 13.51 | ugb_mhz -0.6% |
| 15 | 89 | 60 | 100 | 5 | refused (noise), confirmed; met from 336.9 uW |  | nearest simulated: Ad 88.6, UGB 82.6, noise 9.5 |  |  |  |
| 16 | 89 | 60 | 100 | 20 | sized | 3 | 62.06 / 62.09 | 147.3 / 148.2 | 13.46 / 13.51 | ugb_mhz -0.6% |
| 17 | 158 | 10 | 1 | 5 | refused (noise), confirmed; met from 336.3 uW |  | nearest simulated: Ad 88.5, UGB 111, noise 7.2 |  |  |  |
| 18 | 158 | 10 | 1 | 20 | sized | 3 | 10.31 / 10.45 | 220.6 / 220.6 | 8.447 / 8.574 | noise_nv -1.5% |
| 19 | 158 | 10 | 100 | 5 | refused (noise), confirmed; met from 336.3 uW |  | nearest simulated: Ad 88.5, UGB 111, noise 7.2 |  |  |  |
| 20 | 158 | 10 | 100 | 20 | sized | 3 | 10.31 / 10.45 | 220.6 / 220.6 | 8.447 / 8.574 | noise_nv -1.5% |
| 21 | 158 | 60 | 1 | 5 | refused (noise), confirmed; met from 336.3 uW |  | nearest simulated: Ad 88.5, UGB 111, noise 7.2 |  |  |  |
| 22 | 158 | 60 | 1 | 20 | sized | 3 | 61.83 / 61.86 | 241.2 / 244 | 10.93 / 10.97 | ugb_mhz -1.2% |
| 23 | 158 | 60 | 100 | 5 | refused (noise), confirmed; met from 336.3 uW |  | nearest simulated: Ad 88.5, UGB 111, noise 7.2 |  |  |  |
| 24 | 158 | 60 | 100 | 20 | sized | 3 | 61.83 / 61.86 | 241.2 / 244 | 10.93 / 10.97 | ugb_mhz -1.2% |
| 25 | 281 | 10 | 1 | 5 | refused (noise), confirmed; met from 336.4 uW |  | nearest simulated: Ad 88.4, UGB 144, noise 5.41 |  |  |  |
| 26 | 281 | 10 | 1 | 20 | sized | 3 | 12.61 / 12.58 | 391.1 / 390.2 | 10.41 / 10.55 | noise_nv -1.4% |
| 27 | 281 | 10 | 100 | 5 | refused (noise), confirmed; met from 336.4 uW |  | nearest simulated: Ad 88.4, UGB 144, noise 5.41 |  |  |  |
| 28 | 281 | 10 | 100 | 20 | sized | 3 | 12.61 / 12.58 | 391.1 / 390.2 | 10.41 / 10.55 | noise_nv -1.4% |
| 29 | 281 | 60 | 1 | 5 | refused (noise), confirmed; met from 336.4 uW |  | nearest simulated: Ad 88.4, UGB 144, noise 5.41 |  |  |  |
| 30 | 281 | 60 | 1 | 20 | sized | 3 | 61.93 / 61.97 | 388.4 / 396.7 | 8.162 / 8.193 | ugb_mhz -2.1% |
| 31 | 281 | 60 | 100 | 5 | refused (noise), confirmed; met from 336.4 uW |  | nearest simulated: Ad 88.4, UGB 144, noise 5.41 |  |  |  |
| 32 | 281 | 60 | 100 | 20 | sized | 3 | 61.93 / 61.97 | 388.4 / 396.7 | 8.162 / 8.193 | ugb_mhz -2.1% |
| 33 | 500 | 10 | 1 | 5 | sized | 3 | 13.2 / 13.18 | 544.8 / 545.9 | 4.873 / 4.933 | noise_nv -1.2% |
| 34 | 500 | 10 | 1 | 20 | sized | 3 | 12.47 / 12.46 | 670.7 / 669.5 | 7.758 / 7.848 | noise_nv -1.2% |
| 35 | 500 | 10 | 100 | 5 | sized | 3 | 13.2 / 13.18 | 544.8 / 545.9 | 4.873 / 4.933 | noise_nv -1.2% |
| 36 | 500 | 10 | 100 | 20 | sized | 3 | 12.47 / 12.46 | 670.7 / 669.5 | 7.758 / 7.848 | noise_nv -1.2% |
| 37 | 500 | 60 | 1 | 5 | sized | 3 | 62.39 / 62.42 | 472.2 / 495.3 | 4.857 / 4.867 | ugb_mhz -4.7% |
| 38 | 500 | 60 | 1 | 20 | sized | 3 | 61.88 / 61.92 | 581.1 / 600.5 | 6.052 / 6.071 | ugb_mhz -3.2% |
| 39 | 500 | 60 | 100 | 5 | sized | 3 | 62.39 / 62.42 | 472.2 / 495.3 | 4.857 / 4.867 | ugb_mhz -4.7% |
| 40 | 500 | 60 | 100 | 20 | sized | 3 | 61.88 / 61.92 | 581.1 / 600.5 | 6.052 / 6.071 | ugb_mhz -3.2% |
