# Large-signal record

Written by `make review-large`, simulated on commit c4cb783 (the circuit as committed, the review files not yet), with alolin_rfcore from its extracted layout (capacitance only) and alolin_network, alolin_bias, alolin_ladder, alolin_buffer from their schematics. Each corner ran at the trim table's code (11 at tt, 11 at ss_hot). Every level is the available power of one tone at the 50 ohm source, read from the source's own waveform, and every gain runs from EMF/2 to rfout with the 150 fF load.

## IIP3 against level

Two tones at 2.43 and 2.45 GHz, fitted over 20 to 70 ns as in the iip3 bench. The slope is that of the IM3 product at rfout from the level above it in the table. A bound marks an IM3 product under the floor of the fit, where the intercept is at least the value given.

| Level per tone (dBm) | tt IIP3 (dBm) | tt gain (dB) | tt IM3 slope (dB/dB) | ss_hot IIP3 (dBm) | ss_hot gain (dB) | ss_hot IM3 slope (dB/dB) |
|---|---|---|---|---|---|---|
| -40 | 1.84 | 17.33 |  | -1.03 | 18.49 |  |
| -30 | 1.92 | 17.33 | 3.0 | -1.32 | 18.47 | 3.1 |
| -25 | 2.05 | 17.32 | 2.9 | -1.99 | 18.43 | 3.3 |
| -20 | 1.93 | 17.31 | 3.0 | -3.60 | 18.17 | 3.6 |
| -17 | -0.44 | 17.17 | 4.5 | -4.75 | 17.53 | 3.6 |
| -14 | -3.32 | 16.16 | 4.6 | -5.18 | 16.05 | 2.8 |

## Gain compression

One tone at 2.44 GHz (`benches/p1db.sp`), with the gain over 20 to 40 ns taken against the small-signal gain of the AC run. P1dB is interpolated linearly between the two levels whose compression brackets 1 dB.

| Level (dBm) | tt compression (dB) | tt 2nd harmonic (dBc) | ss_hot compression (dB) | ss_hot 2nd harmonic (dBc) |
|---|---|---|---|---|
| -20 | -0.01 | -34.1 | 0.05 | -32.0 |
| -14 | 0.01 | -27.3 | 0.44 | -22.6 |
| -12 | 0.10 | -23.5 | 0.96 | -19.0 |
| -10 | 0.57 | -18.6 | 1.90 | -16.5 |
| -8 | 1.79 | -15.8 | 3.39 | -15.6 |
| -6 | 3.47 | -14.8 | 5.19 | -15.4 |

| Corner | Small-signal gain (dB) | P1dB (dBm) |
|---|---|---|
| tt | 17.48 | -9.3 |
| ss_hot | 18.61 | -11.9 |

## Desensitisation

A -60 dBm tone at 2.44 GHz with two blockers at 2.35 and 2.55 GHz (`benches/desense.sp`). The figure is the fall of the weak tone's gain against the small-signal gain of the AC run. The floor is the fit's residual at 2.45 GHz, where no product falls, against the weak tone. The small-signal gain at the blockers' frequencies is given below it.

| Blockers, each (dBm) | tt desensitisation (dB) | tt floor (dB) | ss_hot desensitisation (dB) | ss_hot floor (dB) |
|---|---|---|---|---|
| -25 | 0.01 | -55 | 0.08 | -58 |
| -20 | 0.08 | -43 | 0.45 | -43 |
| -15 | 1.69 | -25 | 2.24 | -25 |
| -10 | 4.69 | -14 | 6.41 | -13 |

| Corner | Gain at 2.35 GHz (dB) | at 2.44 GHz | at 2.55 GHz |
|---|---|---|---|
| tt | 15.94 | 17.48 | 19.09 |
| ss_hot | 17.13 | 18.61 | 19.13 |
