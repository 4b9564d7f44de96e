# Measurement posts

The `meas` package turns the raw files written by the ngspice testbenches into sign-off figures. Each bench has a post that reads its raw files from the folder named by `SIGNOFF_DIR`, computes the figures and prints one `name = number` line per figure on stdout. You run a post from the project root:

```
SIGNOFF_DIR=build/signoff python -m meas.post iip3
```

A post prints either all of its figures or none of them. When a file is missing, truncated or garbled, a vector is absent, a value is NaN, or a measurement cannot be decided, the post writes one line starting with `meas BENCH: error:` on stderr and exits with status 1.

## Posts

| Post | Files read | Vectors | Figures |
| --- | --- | --- | --- |
| `iip3` | `iip3.raw` (transient), and `run.sp` when a product is under the floor | `time`, `v(rfout)` | `iip3_dbm`, `iip3_low_dbm`, `iip3_high_dbm`, `floor_db`, `iip3_bounded`, `iip3_resolved_dbm`, and `iip3_long_floor_db` after a longer run |
| `ds` | `ds_code.raw`, `ds_code0.raw` (transient) | `time`, `v(rfout)` | `iip3_code_dbm`, `iip3_code0_dbm`, `improvement_db` |
| `sp` | `sp1.raw`, `sp2.raw` (AC) | `frequency`, `v(p1)`, `v(p2)`, `i(vm1)`, `i(vm2)` | `s11_db`, `s22_db`, `s21_db`, `k_min`, `delta_max` |
| `noise` | `noise.raw` (noise spectral density) | `frequency`, `inoise_spectrum` | `nf_db`, `nf_center_db` |
| `cubic` | `dc.raw` (DC sweep) | first vector of the plot, `--vector NAME` | `g1`, `g2`, `g3` |

| Option | Posts | Default |
| --- | --- | --- |
| `--p-in DBM` | `iip3`, `ds` | -30 (available power of each tone) |
| `--f1 HZ`, `--f2 HZ` | `iip3`, `ds` | 2.43e9, 2.45e9 |
| `--z0 OHM` | `sp` | 50 |
| `--rs OHM` | `noise` | 50 |
| `--vector NAME` | `cubic` | required |
| `--swing V` | `cubic` | 0.07 |

Every raw file must hold exactly one plot of the kind the post reads with the vectors it needs. A file that collects two such runs (for example through `set appendwrite` on a file left from an earlier run) is refused, because the post cannot tell which run is current. You should delete the raw files before a bench runs.

## Two-tone intercept

The post fits the last 50 ns of `v(rfout)` by least squares, so the record must run at least 70 ns: the first 20 ns are settling, and a window from 10 ns moves IIP3 by about 0.1 dB. The waveform is resampled onto a 10 ps grid by a cubic spline, and DC, a linear drift and a cosine and sine at every product frequency up to the third order are fitted together: the tones, 2f1-f2 and 2f2-f1, the second and third harmonics and sums, and f2-f1 with its second and third multiples. The fit needs no whole periods, so the window is set by settling and by one period of f2-f1 (50 ns), where the FFT that it replaces needed the 100 ns common period of the tones. The intercept on each side is computed against the fundamental on the same side, and `iip3_dbm` is the lower of the two. A sinusoid at (f1+f2)/2, where no product falls, is fitted beside them, and its amplitude gives `floor_db` relative to the weaker fundamental. Phases count from the record's time zero.

On the fourth revision's waveforms, the fit over 20 to 70 ns read within 0.05 dB of the FFT over 20 to 120 ns at every sign-off corner and mismatch sample (largest 0.047 dB, ff_cold low side), and the fit over 20 to 120 ns within 0.0004 dB of the FFT.

The post refuses the measurement in these cases:

* either IM3 product is less than 10 dB above the floor,
* the largest time step in the window is longer than one eighth of the period of the highest product, because the spline can no longer follow it,
* the window starts inside the 20 ns of settling, is shorter than one period of f2-f1, or the fit cannot separate the frequencies (a condition number above 1000),
* a tone is missing, or the record is garbled or too short.

The `iip3` post does not refuse a product under the floor, because a deep null of one mismatch sample would then void the row of all 20. It takes that product at 10 dB above the floor, which makes `iip3_dbm` a lower bound on the intercept, and prints `iip3_bounded = 1`. A row on the worst sample can use the bound, since the true value is higher. A mean less three sigma would rise with the bound, so the post also reruns the sample's own deck (`run.sp`, same seed and netlist) to 420 ns and fits the last 200 ns, where the floor sits far lower than in the normal 50 ns window. `iip3_resolved_dbm` is the value of the normal run when nothing was bounded, else that of the longer run; it is left out, and the row `iip3_mismatch_3sigma` then fails, when the longer run is still under its floor or fails. The longer run takes about 3.5 times the CPU time of the normal one.

Set the transient maximum step (for example `tran 4p 70n 0 4p`) and tight tolerances in the bench deck. With the default `reltol` an ideal cubic in ngspice reads about 0.05 dB off. The two-tone decks drop ngspice's HSPICE compatibility once the kit has been read (below), which takes about a tenth off each run and gave the same waveform at tt to the last digit; a deck that reads its netlist again (`alterparam` and `reset`) sets the mode back first.

## Large signal

`python -m meas.large` holds the posts of the large-signal benches `p1db` (`benches/p1db.sp`) and `desense` (`benches/desense.sp`). Both benches write an AC run beside their transient, and the small-signal gain of the AC run at 2.44 GHz is the reference. Each post fits the source EMF `v(emf)` as well as `v(rfout)`, so the input level comes from the waveform and not from a parameter. The fit is the least squares of the two-tone post (DC, a drift and every listed frequency over the window after 20 ns of settling), with the gain taken from EMF/2 to rfout.

| Post | Files read | Figures |
| --- | --- | --- |
| `p1db` | `p1db.raw` (one tone at 2.44 GHz, 40 ns), `p1db_ac.raw` | `pin_dbm`, `gain_ss_db`, `gain_db`, `compression_db` (small-signal gain less the tone's gain), `harmonic2_dbc` |
| `desense` | `desense.raw` (a -60 dBm tone at 2.44 GHz and blockers at 2.35 and 2.55 GHz, 70 ns), `desense_ac.raw` | `weak_dbm`, `blocker_dbm`, `gain_ss_db`, `gain_db`, `desense_db` (small-signal gain less the weak tone's gain), `floor_db`, `gain_low_blocker_db`, `gain_high_blocker_db` |

The `p1db` fit holds the tone and its harmonics up to the fifth over 20 to 40 ns. The `desense` fit holds the weak tone once and the blockers to the fifth order, in every combination, over 20 to 70 ns. The cross-modulation product at 2.46 GHz lies 20 MHz from the weak tone, so the window must hold at least 50 ns. Set the level with `--at pin=DBM` (default -10) or `--at pblock=DBM` (default -20). P1dB is found by running `p1db` at several levels and interpolating where `compression_db` reaches 1 dB (`large.p1db_from_levels`).

At tt the transient reads the gain 0.013 dB above the AC run at small signal (`p1db` at -40 dBm and `desense` with -100 dBm blockers), so both figures read that much low. A post refuses a weak tone less than 10 dB above the floor of the fit (at (f + 10 MHz) for `desense`, 1.5 f for `p1db`), a missing AC point at a tone, and a short, garbled or missing record.

## S-parameters

Run A drives port 1 with port 2 terminated in 50 ohm, and run B drives port 2. The sense sources `vm1` and `vm2` are 0 V sources placed so that `i(vm1)` and `i(vm2)` are the currents into the device. The post forms the incident and reflected waves of both runs and solves S = B A^-1 at every frequency. `s11_db` and `s22_db` are the worst values from 2.40 GHz to 2.48 GHz with the band edges taken by linear interpolation, and `s21_db` is read at 2.44 GHz. `k_min` (Rollett K) and `delta_max` cover the whole sweep. The sweep must cover the band and have at least one point inside it.

## Noise figure

The bench must make the 50 ohm source resistor noiseless (`noisy=0`), so that `inoise_spectrum` holds only the amplifier noise referred to the source EMF. The post uses F = 1 + inoise^2 / (4 k T0 Rs) with T0 = 290 K whatever the circuit temperature is. `nf_db` is the worst value over the band and `nf_center_db` the value at 2.44 GHz.

## Cubic fit

The `cubic` post fits y = a0 + g1 x + g2 x^2 + g3 x^3 by least squares over |x| <= swing, where x is the sweep vector (gate offset in V) and y the chosen current. These are fitted coefficients, not the derivatives at zero. For a two-tone test of amplitude A per tone, set the swing to 2A. The sweep must reach both ends of the swing and hold at least 9 points within it. `cubic.im3_amplitude(g3, A)` returns the 2f1-f2 amplitude 3/4 g3 A^3, and `cubic.iip3_amplitude(g1, g3)` returns the intercept amplitude.

## Device terms and stage intercepts

`python -m meas.terms` holds the posts of the design-review runs in `review/`. They use the same runner, so they print all of their figures or none.

| Post | Files read | Figures |
| --- | --- | --- |
| `gterms` | `bias.raw`, `alone.raw` (operating points), `m1.raw`, `m3.raw` (DC sweeps), `divider.raw` (AC) | core, M1 and M3 currents and Raux, read from Ls's current and Raux's drop; g1, g2 and g3 of the core current for each device's sweep; the Cc divider k and the balance \|g3 M3\| k^3 / \|g3 M1\| |
| `codes` | `m1_cN.raw`, `m3_cN.raw`, `divider_cN.raw` for each code N | the same terms for every code and the code where the balance crosses 1 |
| `stages` | `stages.raw`, `stages_c0.raw` (transient) | input-referred IIP3 at x, d and rfout at the table code and at code 0 |
| `phasors` | `phasors_cN.raw` for each code N (transient) | IIP3 at d and rfout and the IM3 products, referred to their fundamentals, as real and imaginary parts on both sides |

## Trim sweep

The trim bench finds the best auxiliary code of each process and compares it with the trim table. It is a command bench, `python -m meas.trim`, listed in `signoff/alolin.toml` with the five leaf cells. At a sign-off corner it writes `trim.sp` into `$SIGNOFF_DIR` from the template `benches/trim.sp`. The deck includes the corner's header (process, resistor and capacitor models) and then sets `.temp 27` and `vdd = 1.8` in place of the corner's own temperature and supply, because every code is chosen at 27 C and 1.8 V and then held. The netlist under test (`$SIGNOFF_NETLIST`, so the extracted core once it is drawn), the top level, the trim table and the fixture follow. The codes are dealt into a number of ngspice runs given by `--runs` (three in the sign-off), each in its own folder and on one thread, which repeat the two-tone test of the iip3 bench (sources, load, tolerances, 4 ps maximum step and 70 ns) for their codes in turn through `alterparam code` and `reset`. Every run of one mismatch sample reads the same header, seed and netlist, so it draws the same mismatch; the bench writes each run's operating point at the table code (`v(rfout)` and `i(vdd)`) and refuses runs that differ by more than 1 ppm.

| Figure | Meaning |
| --- | --- |
| `iip3_c0` to `iip3_c15` | two-tone IIP3 at each code (dBm) |
| `best_code` | the code of the highest IIP3, the lowest such code on a tie |
| `table_code` | the code of `spice/trim.spice` for the corner's `trim_corner` (0 `CODE_TT`, 1 `CODE_SS`, 2 `CODE_FF`) |
| `best_iip3_dbm`, `table_iip3_dbm` | IIP3 at those two codes |
| `deficit_db` | `best_iip3_dbm` less `table_iip3_dbm`, never negative |

The row `trim_deficit` holds the deficit to 0.2 dB at tt, ss_cold and ff_cold, one corner of each process. With the extracted core a code takes about a minute of CPU, and the three runs of the sign-off sweep the nine codes 6 to 14 of a corner in about a third of the serial time. You can sweep fewer codes by hand with `--codes 5-9` or `--codes 1,7`, as long as the table code is among them.

An explicit code (`signoff sim signoff/alolin.toml trim --corner tt --at code=7`) takes the place of the table's code: it is written after the table in the copy that the deck includes, and the deficit is taken against it.

## Model extraction

The `model` and `yield` command benches (`python -m meas.model agree` and `yield`) extract the Verilog-A model's parameters from block simulations of the netlist under test and run the model's two-tone. Every deck of a run takes the code of the trim table, or the code given with `--at code=N`, and checks it on the code pins; both benches print the `code` they ran.

| Deck | Runs | Gives |
| --- | --- | --- |
| `benches/model_core.sp` | whole circuit: operating point, vbm and vba offset sweeps | bias point, M1's and M3's g1, g2 and g3 |
| `benches/model_blocks.sp` | core, network, bias, ladder and buffer in the circuit's instance order, every port held at its bias | admittances at 2.44 GHz, capacitance slopes, drain terms, M2's law, the follower's DC law and its current |
| `benches/model_follower.sp` | the buffer alone under two 90 mV tones | the follower's dynamic IM3 correction |

Because the block deck keeps the whole circuit's instance order, a mismatch sample draws the same devices there as in the whole circuit. The follower's two-tone deck holds the buffer alone, since holding the extracted core through a transient costs about 45 s of CPU a run, so the block deck writes the threshold shift (`delvto`) that the sample drew for every transistor of alolin_buffer, and the two-tone deck sets each of them on its own buffer before it runs; the threshold shift is the only mismatch term of the kit's transistors. The instance names come from the first `.subckt alolin_buffer` of the sample's own netlist, the schematic's XMsf and XMsk today and Magic's one-finger devices X0, X1, ... once the buffer is drawn, and a buffer with no transistor, a nested subcircuit or a bare M device fails the run. No deck names a device inside the buffer, and the follower's current is read through a bench source on the buffer's own supply pin `vddb` of alolin_wiring.

The core and block decks drop ngspice's HSPICE compatibility (`ngbehavior=hsa`, which signoff sets so that the kit can be read) once the netlist has been read, by unsetting it and reading the empty command file `benches/compat.ngs`. Under that mode ngspice solves every DC sweep point from scratch, with about nine times the Newton iterations. Each deck prints its time in the bench's progress output. The yield bench prints the follower current of all three runs (`follower_circuit_ua`, `follower_block_ua`, `follower_tone_ua`), which must agree.

The `model` bench writes its parameters as a model card, `alolin_lna_params.spice`, into its run folder. `make model-params` runs it at the six corners and copies the cards to `build/model/alolin_lna_CORNER.spice`, `make model-defaults` writes the tt card into the Verilog-A defaults through `model/defaults.py`, and `make model-check` runs the plain deck `model/alolin_lna_tt.sp` and compares its gain and IIP3 with the model bench's at tt (within 0.1 dB). `python -m meas.model compare SPEC` tabulates a `yield_two_tone` run: prediction against transistors per sample, and per corner the error's mean, sigma and worst, with the slope and correlation of prediction against transistors.

The bench copies `spice/trim.spice` into the run folder as `trim_table.spice` and both the deck and the check read that copy, so an edit of the table during a run cannot split it. Before it prints, the bench checks that the written deck sets the temperature and supply exactly once, after the header. An operating point ahead of every transient is written to `trim_op_cN.raw` with the supply, the circuit temperature (a node driven by `temper`) and the code pins b0 to b3, and each must read 1.8 V, 27 C and code N. The code that ngspice decodes from the table at the corner's `trim_corner` (`trim_table.raw`) must equal the code that the bench reads from the copy. The bench prints no figure and exits 1 when any of these checks fails, when a setting from signoff is missing, when ngspice is missing, exits non-zero or writes an error to `trim.log`, when a raw file is missing or garbled, when a transient ends before 70 ns, or when the two-tone measurement refuses a code.

Note that the step is part of the measurement. At tt (codes 7 and 15), a 2 ps maximum step read within 0.01 dB of 4 ps, while 6 ps read 0.23 to 0.29 dB high and 10 ps 1.0 to 1.7 dB high.

`make review-trim` runs the bench at tt, ss_cold and ff_cold through `signoff sim signoff/alolin.toml` into `build/review/trim`, then `python -m meas.trim --review build/review/trim/spec` prints IIP3 against code for the three processes, the best and table codes, the deficit and the drop from the best code to the codes four steps either side (code 0 or 15 where the range ends). The table also goes to `build/review/trim.txt`. The target fails when a figure is missing. A deficit over the row's limit makes `signoff sim` exit 1, which the target reports and passes over, so that the table is still printed. `TRIM_CORES` (default 3) sets how many corners run side by side.

The same configuration holds two mismatch rows on the iip3 bench, `iip3_mismatch` (every one of 20 fixed-seed samples at ss_cold and ss_hot above -8 dBm) and `iip3_mismatch_3sigma` (the mean of those samples less three standard deviations above -8 dBm), and `power_corners`, which holds `power.p_mw` to 10 mW at every corner. `signoff sim` prints the range and the standard deviation of each figure over the samples, and `spec/values.csv` in its run folder has one line per sample.

## Tests

Run the tests from the project root with `pytest tests/`. They need ngspice on the PATH, because the decks in `tests/cases/` are simulated during the tests, among them `raw_probe.sp`, whose binary and ASCII raw files feed the reader tests.
