# The grid of 40 (use case 1)

Written by `tensyn verify tests/cases/grid40.csv --jobs 2 --doc doc/grid40.md`, 2026-12-25, at 613b7b7, 214 s with 2 job(s) on 8 cores.

n_feasible = 22, n_within_15pct = 22, n_refused_confirmed = 18, n_refused_unconfirmed = 0, n_errors = 0; share = 100.0% (use case 1 holds at 90%). A refusal is confirmed only when the designs nearest to meeting it by the tables (at most 3) are simulated and none meets all three figures; a refusal with nothing to simulate is unconfirmed, and an unconfirmed refusal counts as a miss. Of the sized, 18 meet their specification in simulation (the grid holds no margins: the procedure stops where the tables meet each figure, so a figure predicted a few percent high can read under its limit).

| row | power (uW) | Ad | UGB (MHz) | noise (nV/rtHz) | outcome | Ad pred/sim | UGB pred/sim | noise pred/sim | worst error |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 50 | 10 | 1 | 5 | refused (flicker floor), confirmed | nearest simulated: Ad 107, UGB 66.8, noise 12.7 |  |  |  |
| 2 | 50 | 10 | 1 | 20 | sized | 11.82 / 11.84 | 82.78 / 82.69 | 18.59 / 18.86 | noise_nv -1.4% |
| 3 | 50 | 10 | 100 | 5 | refused (ugb), confirmed | nearest simulated: Ad 107, UGB 66.8, noise 12.7 |  |  |  |
| 4 | 50 | 10 | 100 | 20 | refused (ugb), confirmed | nearest simulated: Ad 34.2, UGB 91.6, noise 15.6 |  |  |  |
| 5 | 50 | 60 | 1 | 5 | refused (flicker floor), confirmed | nearest simulated: Ad 107, UGB 66.8, noise 12.7 |  |  |  |
| 6 | 50 | 60 | 1 | 20 | sized | 60.66 / 60.59 | 53.95 / 53.09 | 19.17 / 19.42 | ugb_mhz +1.6% |
| 7 | 50 | 60 | 100 | 5 | refused (ugb), confirmed | nearest simulated: Ad 107, UGB 66.8, noise 12.7 |  |  |  |
| 8 | 50 | 60 | 100 | 20 | refused (ugb), confirmed | nearest simulated: Ad 54.2, UGB 90.1, noise 15.2 |  |  |  |
| 9 | 89 | 10 | 1 | 5 | refused (flicker floor), confirmed | nearest simulated: Ad 88.3, UGB 99.7, noise 9.58 |  |  |  |
| 10 | 89 | 10 | 1 | 20 | sized | 12.2 / 12.19 | 134.7 / 134.3 | 16.75 / 17.05 | noise_nv -1.7% |
| 11 | 89 | 10 | 100 | 5 | refused (flicker floor), confirmed | nearest simulated: Ad 88.3, UGB 99.7, noise 9.58 |  |  |  |
| 12 | 89 | 10 | 100 | 20 | sized | 12.2 / 12.19 | 134.7 / 134.3 | 16.75 / 17.05 | noise_nv -1.7% |
| 13 | 89 | 60 | 1 | 5 | refused (flicker floor), confirmed | nearest simulated: Ad 88.3, UGB 99.7, noise 9.58 |  |  |  |
| 14 | 89 | 60 | 1 | 20 | sized | 60.35 / 60.27 | 84.33 / 79.16 | 14.25 / 14.46 | ugb_mhz +6.5% |
| 15 | 89 | 60 | 100 | 5 | refused (flicker floor), confirmed | nearest simulated: Ad 88.3, UGB 99.7, noise 9.58 |  |  |  |
| 16 | 89 | 60 | 100 | 20 | sized | 61.68 / 61.71 | 144.1 / 145 | 14.38 / 14.45 | ugb_mhz -0.6% |
| 17 | 158 | 10 | 1 | 5 | refused (flicker floor), confirmed | nearest simulated: Ad 88.3, UGB 135, noise 7.25 |  |  |  |
| 18 | 158 | 10 | 1 | 20 | sized | 10.03 / 10.17 | 238.5 / 237.8 | 9.766 / 9.98 | noise_nv -2.1% |
| 19 | 158 | 10 | 100 | 5 | refused (flicker floor), confirmed | nearest simulated: Ad 88.3, UGB 135, noise 7.25 |  |  |  |
| 20 | 158 | 10 | 100 | 20 | sized | 10.03 / 10.17 | 238.5 / 237.8 | 9.766 / 9.98 | noise_nv -2.1% |
| 21 | 158 | 60 | 1 | 5 | refused (flicker floor), confirmed | nearest simulated: Ad 88.3, UGB 135, noise 7.25 |  |  |  |
| 22 | 158 | 60 | 1 | 20 | sized | 60.08 / 60.02 | 150.1 / 145 | 10.66 / 10.8 | ugb_mhz +3.5% |
| 23 | 158 | 60 | 100 | 5 | refused (flicker floor), confirmed | nearest simulated: Ad 88.3, UGB 135, noise 7.25 |  |  |  |
| 24 | 158 | 60 | 100 | 20 | sized | 60.08 / 60.02 | 150.1 / 145 | 10.66 / 10.8 | ugb_mhz +3.5% |
| 25 | 281 | 10 | 1 | 5 | refused (noise), confirmed | nearest simulated: Ad 88.3, UGB 162, noise 5.43 |  |  |  |
| 26 | 281 | 10 | 1 | 20 | sized | 12.61 / 12.58 | 391.1 / 390.2 | 10.36 / 10.55 | noise_nv -1.8% |
| 27 | 281 | 10 | 100 | 5 | refused (noise), confirmed | nearest simulated: Ad 88.3, UGB 162, noise 5.43 |  |  |  |
| 28 | 281 | 10 | 100 | 20 | sized | 12.61 / 12.58 | 391.1 / 390.2 | 10.36 / 10.55 | noise_nv -1.8% |
| 29 | 281 | 60 | 1 | 5 | refused (flicker floor), confirmed | nearest simulated: Ad 88.3, UGB 162, noise 5.43 |  |  |  |
| 30 | 281 | 60 | 1 | 20 | sized | 60.22 / 60.17 | 229.9 / 211.9 | 8.127 / 8.228 | ugb_mhz +8.5% |
| 31 | 281 | 60 | 100 | 5 | refused (flicker floor), confirmed | nearest simulated: Ad 88.3, UGB 162, noise 5.43 |  |  |  |
| 32 | 281 | 60 | 100 | 20 | sized | 60.22 / 60.17 | 229.9 / 211.9 | 8.127 / 8.228 | ugb_mhz +8.5% |
| 33 | 500 | 10 | 1 | 5 | sized (sim under spec) | 15.64 / 15.68 | 585.3 / 590.2 | 5.027 / 5.106 | noise_nv -1.6% |
| 34 | 500 | 10 | 1 | 20 | sized | 12.47 / 12.46 | 670.7 / 669.5 | 7.719 / 7.848 | noise_nv -1.6% |
| 35 | 500 | 10 | 100 | 5 | sized (sim under spec) | 15.64 / 15.68 | 585.3 / 590.2 | 5.027 / 5.106 | noise_nv -1.6% |
| 36 | 500 | 10 | 100 | 20 | sized | 12.47 / 12.46 | 670.7 / 669.5 | 7.719 / 7.848 | noise_nv -1.6% |
| 37 | 500 | 60 | 1 | 5 | sized (sim under spec) | 62.43 / 62.47 | 508.4 / 531 | 4.994 / 5.078 | ugb_mhz -4.3% |
| 38 | 500 | 60 | 1 | 20 | sized | 60.19 / 60.14 | 352.2 / 312.1 | 6.051 / 6.128 | ugb_mhz +12.8% |
| 39 | 500 | 60 | 100 | 5 | sized (sim under spec) | 62.43 / 62.47 | 508.4 / 531 | 4.994 / 5.078 | ugb_mhz -4.3% |
| 40 | 500 | 60 | 100 | 20 | sized | 60.19 / 60.14 | 352.2 / 312.1 | 6.051 / 6.128 | ugb_mhz +12.8% |
