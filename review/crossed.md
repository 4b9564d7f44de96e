# Crossed corners

The table holds the sign-off figures at each crossing, from one run of
`make review-crossed` with alolin_rfcore extracted from its layout and the trim table
at code 10 for every process. No figure is outside the specification's limit. The
crossings are defined in the review's README.

| Crossing | Gain (dB) | NF (dB) | S11 (dB) | IIP3 (dBm) | K | Delta | Power (mW) | Aux loop gain |
|---|---|---|---|---|---|---|---|---|
| sf_cold | 18.78 | 2.76 | -13.51 | 1.33 | 42.8 | 0.364 | 7.47 | 0.0070 |
| sf_hot | 16.77 | 4.29 | -12.70 | 3.17 | 55.7 | 0.393 | 5.40 | 0.0066 |
| fs_cold | 18.37 | 2.91 | -13.42 | 2.72 | 49.4 | 0.386 | 7.42 | 0.0062 |
| fs_hot | 16.24 | 4.60 | -12.73 | 4.45 | 65.2 | 0.413 | 5.33 | 0.0057 |
| ss_rclow_cold | 16.18 | 3.09 | -12.45 | 1.77 | 61.3 | 0.383 | 7.64 | 0.0072 |
| ss_rclow_hot | 14.09 | 4.87 | -11.34 | 4.89 | 80.4 | 0.406 | 5.54 | 0.0062 |
| ss_rchigh_cold | 19.96 | 3.02 | -13.93 | 1.09 | 63.9 | 0.385 | 7.53 | 0.0060 |
| ff_rchigh_cold | 21.15 | 2.55 | -14.89 | -4.86 | 36.8 | 0.368 | 7.42 | 0.0065 |
| ff_rchigh_hot | 18.71 | 4.08 | -14.62 | -3.04 | 45.9 | 0.398 | 5.26 | 0.0063 |
| ff_rclow_hot | 15.15 | 4.24 | -12.62 | 2.18 | 44.1 | 0.398 | 5.35 | 0.0068 |

The worst crossing for IIP3 is ff_rchigh_cold at -4.86 dBm: a fast die with high
resistors and capacitors, held at the fast code, whose ladder drop is about 15% larger
than at ff_cold, so M3 runs well short of its optimum. Its hot twin, ff_rchigh_hot,
reads -3.04 dBm. ff_rchigh_cold is now a corner of the sign-off configuration, so it
is dropped from the review's own list. The noise figure at ss_rclow_hot, 4.87 dB, is
the closest any crossing comes to a limit.
