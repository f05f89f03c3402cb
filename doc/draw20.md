# Twenty specifications drawn at random (use case 1)

Written by `tensyn verify tests/cases/draw20.csv --jobs 3 --doc doc/draw20.md`, 2026-12-26, at 16054fd, 97 s with 3 job(s) on 8 cores.

n_feasible = 15, n_sized_meeting_spec = 15, n_sized_missing_spec = 0, n_within_15pct = 15, n_refused_confirmed = 5, n_refused_unconfirmed = 0, n_errors = 0; share = 100.0% (use case 1 holds at 90%). A refusal is confirmed only when the designs nearest to meeting it by the tables (at most 3) are simulated and none meets all three figures; a refusal with nothing to simulate is unconfirmed, and an unconfirmed refusal counts as a miss. Of the 15 sized, 15 meet their specification in simulation and 0 miss it; each is sized at the default margin of 3% on Ad, UGB and noise or at the largest share of it that the tables reach (the margin column).

| row | power (uW) | Ad | UGB (MHz) | noise (nV/rtHz) | outcome | margin (%) | Ad pred/sim | UGB pred/sim | noise pred/sim | worst error |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 361.5 | 38.39 | 63.05 | 19.95 | sized | 3 | 44.57 / 44.66 | 517.3 / 526 | 7.084 / 7.13 | ugb_mhz -1.7% |
| 2 | 65.14 | 29.44 | 23.83 | 11.14 | sized | 0.188 | 102.5 / 102.4 | 66.6 / 71 | 11.19 / 11.08 | ugb_mhz -6.2% |
| 3 | 224.4 | 21.68 | 68.62 | 9.073 | sized | 3 | 22.35 / 22.11 | 292.1 / 295.4 | 7.191 / 7.239 | ugb_mhz -1.1% |
| 4 | 91.23 | 33.29 | 4.892 | 9.566 | sized | 1.5 | 88.39 / 88.47 | 81.3 / 87.92 | 9.465 / 9.407 | ugb_mhz -7.5% |
| 5 | 76.23 | 23.38 | 79.43 | 8.509 | refused (noise), confirmed; met from 113.2 uW |  | nearest simulated: Ad 88.6, UGB 76.3, noise 10.3 |  |  |  |
| 6 | 293.8 | 15.72 | 6.013 | 11.1 | sized | 3 | 16.58 / 16.36 | 407.6 / 408.9 | 9.751 / 9.845 | ad +1.3% |
| 7 | 76.69 | 54.52 | 58.76 | 14.85 | sized | 3 | 56.57 / 56.52 | 120.7 / 122.9 | 14.14 / 14.19 | ugb_mhz -1.8% |
| 8 | 52.87 | 15.26 | 89.06 | 13.88 | sized | 3 | 19.85 / 19.79 | 93.34 / 93.85 | 13.46 / 13.48 | ugb_mhz -0.5% |
| 9 | 65.66 | 22.03 | 9.699 | 10.9 | refused (noise), confirmed; met from 68.07 uW |  | nearest simulated: Ad 88.6, UGB 67.1, noise 11.1 |  |  |  |
| 10 | 150.1 | 13.97 | 6.779 | 5.743 | refused (noise), confirmed; met from 257.5 uW |  | nearest simulated: Ad 88.5, UGB 107, noise 7.39 |  |  |  |
| 11 | 113.3 | 24 | 1.517 | 14.19 | sized | 3 | 38.49 / 38.71 | 188.4 / 188.7 | 12.67 / 12.75 | noise_nv -0.6% |
| 12 | 50.93 | 15.62 | 22.76 | 7.383 | refused (noise), confirmed; met from 155.4 uW |  | nearest simulated: Ad 104, UGB 59.5, noise 12.5 |  |  |  |
| 13 | 79.69 | 18.4 | 1.461 | 14.75 | sized | 3 | 19.15 / 19.04 | 130.9 / 130.9 | 14.14 / 14.2 | ad +0.6% |
| 14 | 77.1 | 13.27 | 57.72 | 5.865 | refused (noise), confirmed; met from 243.8 uW |  | nearest simulated: Ad 88.6, UGB 76.5, noise 10.2 |  |  |  |
| 15 | 306.3 | 19.42 | 6.266 | 7.474 | sized | 3 | 20 / 19.89 | 362.7 / 365.8 | 5.929 / 5.987 | noise_nv -1.0% |
| 16 | 63.76 | 13.87 | 2.654 | 13.69 | sized | 3 | 15.76 / 15.64 | 107.9 / 108.1 | 13.22 / 13.27 | ad +0.8% |
| 17 | 248.8 | 12.51 | 16.67 | 15.33 | sized | 3 | 12.91 / 12.9 | 364.6 / 364.7 | 8.411 / 8.516 | noise_nv -1.2% |
| 18 | 129.6 | 10.17 | 18.2 | 19.83 | sized | 3 | 12.68 / 12.66 | 191.3 / 190.9 | 13.86 / 14.02 | noise_nv -1.2% |
| 19 | 150 | 36.71 | 15.67 | 9.209 | sized | 3 | 44.04 / 44.11 | 234.2 / 237 | 8.873 / 8.887 | ugb_mhz -1.2% |
| 20 | 381.8 | 16.19 | 27.51 | 11.48 | sized | 3 | 16.68 / 16.45 | 513.4 / 516.3 | 7.832 / 7.905 | ad +1.4% |
