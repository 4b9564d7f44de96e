# Large-signal record

Written by `make review-large`, simulated on commit fc26da5, with alolin_rfcore, alolin_buffer from its extracted layout (capacitance only) and alolin_network, alolin_bias, alolin_ladder from their schematics. Each corner ran at the trim table's code (11 at tt, 11 at ss_hot). Every level is the available power of one tone at the 50 ohm source, read from the source's own waveform, and every gain runs from EMF/2 to rfout with the 150 fF load.

## IIP3 against level

Two tones at 2.43 and 2.45 GHz, fitted over 20 to 70 ns as in the iip3 bench. The slope is that of the IM3 product at rfout from the level above it in the table. A bound marks an IM3 product under the floor of the fit, where the intercept is at least the value given.

| Level per tone (dBm) | tt IIP3 (dBm) | tt gain (dB) | tt IM3 slope (dB/dB) | ss_hot IIP3 (dBm) | ss_hot gain (dB) | ss_hot IM3 slope (dB/dB) |
|---|---|---|---|---|---|---|
| -40 | 4.50 (bound) | 15.00 |  | 4.71 | 16.01 |  |
| -30 | 5.93 | 15.00 | 2.7 | 4.78 | 16.01 | 3.0 |
| -25 | 6.82 | 15.00 | 2.6 | 5.21 | 16.00 | 2.8 |
| -20 | 7.56 | 15.03 | 2.7 | 6.13 | 15.97 | 2.6 |
| -17 | 6.18 | 15.08 | 3.9 | 4.99 | 15.90 | 3.7 |
| -14 | 8.65 | 15.07 | 1.4 | 1.19 | 15.51 | 5.4 |

## Gain compression

One tone at 2.44 GHz (`benches/p1db.sp`), with the gain over 20 to 40 ns taken against the small-signal gain of the AC run. P1dB is interpolated linearly between the two levels whose compression brackets 1 dB.

| Level (dBm) | tt compression (dB) | tt 2nd harmonic (dBc) | ss_hot compression (dB) | ss_hot 2nd harmonic (dBc) |
|---|---|---|---|---|
| -20 | -0.01 | -28.6 | -0.00 | -30.5 |
| -14 | -0.05 | -22.8 | 0.04 | -24.1 |
| -12 | -0.10 | -21.2 | 0.10 | -21.7 |
| -10 | -0.14 | -19.8 | 0.25 | -19.3 |
| -8 | -0.03 | -19.0 | 0.78 | -17.5 |
| -6 | 0.65 | -19.7 | 1.96 | -17.5 |
| -4 | 1.90 | -20.6 | 3.58 | -17.9 |
| -2 | 3.48 | -21.5 | 5.38 | -18.4 |

| Corner | Small-signal gain (dB) | P1dB (dBm) |
|---|---|---|
| tt | 15.15 | -5.4 |
| ss_hot | 16.18 | -7.6 |

## Desensitisation

A -60 dBm tone at 2.44 GHz with two blockers at 2.35 and 2.55 GHz (`benches/desense.sp`). The figure is the fall of the weak tone's gain against the small-signal gain of the AC run. The floor is the fit's residual at 2.45 GHz, where no product falls, against the weak tone. The small-signal gain at the blockers' frequencies is given below it.

| Blockers, each (dBm) | tt desensitisation (dB) | tt floor (dB) | ss_hot desensitisation (dB) | ss_hot floor (dB) |
|---|---|---|---|---|
| -25 | -0.00 | -57 | 0.02 | -59 |
| -20 | -0.01 | -44 | 0.10 | -46 |
| -15 | 0.17 | -31 | 0.82 | -32 |
| -10 | 2.44 | -18 | 3.82 | -18 |

| Corner | Gain at 2.35 GHz (dB) | at 2.44 GHz | at 2.55 GHz |
|---|---|---|---|
| tt | 13.77 | 15.15 | 16.85 |
| ss_hot | 14.55 | 16.18 | 18.07 |
