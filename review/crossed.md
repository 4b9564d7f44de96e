# Crossed corners

The table holds the sign-off figures at each crossing, from one run of
`make review-crossed` on the fourth revision, with alolin_rfcore extracted from its
layout (capacitance only) and the trim table at code 11 for tt and ss and 12 for ff.
No figure is outside the specification's limit. The crossings are defined in the
review's README.

| Crossing | Gain (dB) | NF (dB) | S11 (dB) | IIP3 (dBm) | K | Delta | Power (mW) | Aux loop gain |
|---|---|---|---|---|---|---|---|---|
| sf_cold | 18.11 | 2.94 | -11.48 | 1.61 | 48.7 | 0.364 | 8.28 | 0.0063 |
| sf_hot | 17.05 | 4.23 | -11.25 | 0.80 | 50.2 | 0.390 | 6.69 | 0.0073 |
| fs_cold | 17.88 | 3.08 | -11.62 | 2.49 | 53.7 | 0.387 | 8.36 | 0.0059 |
| fs_hot | 16.79 | 4.44 | -11.44 | 0.38 | 55.8 | 0.411 | 6.69 | 0.0068 |
| ss_rclow_cold | 15.62 | 3.29 | -10.74 | 3.74 | 56.5 | 0.383 | 8.61 | 0.0059 |
| ss_rclow_hot | 14.32 | 4.79 | -10.23 | 2.37 | 60.5 | 0.404 | 6.86 | 0.0067 |
| ss_rchigh_cold | 19.83 | 3.06 | -12.28 | 1.11 | 55.5 | 0.385 | 8.83 | 0.0057 |
| ff_rchigh_hot | 19.32 | 3.95 | -12.91 | -2.30 | 48.7 | 0.395 | 6.59 | 0.0088 |
| ff_rclow_hot | 15.05 | 4.33 | -11.20 | 1.17 | 50.5 | 0.395 | 6.34 | 0.0081 |

The worst crossing for IIP3 is ff_rchigh_hot at -2.30 dBm: a fast die with high
resistors and capacitors, held at the fast code at 85 C and 1.62 V. It is now a corner
of the sign-off configuration beside ff_rchigh_cold (-1.47 dBm in the sign-off run),
the worst crossing of the third revision, so both are dropped from the review's own
list. The noise figure at ss_rclow_hot, 4.79 dB, and its S11, -10.2 dB, are the
closest any crossing comes to a limit.
