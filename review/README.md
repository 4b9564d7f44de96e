# alolin design-review runs

These runs look inside alolin's third-order cancellation, where the auxiliary M3's
positive g3 cancels the main device M1's negative g3, and at the corners that the
locked configuration does not hold. The benches read only the ports of alolin_rfcore
(`g`, `ga`, `x`, `s`, `sa`, `d`) as nets of alolin_wiring, the coil currents and the
sign-off benches' own figures. No bench reads a device inside the core, so every run
works on the extracted core as well as on the schematic.

## Currents and device terms

The DC benches instantiate `alolin_wiring` with an offset source between `vbm_o` and
`vbm` and another between `vba_o` and `vba`, so that one gate can be swept while the
other keeps its bias. The core current is read as the current of the source coil Ls,
which carries M1's and M3's source currents. It equals the current that M2 passes into
`d` to within gate and junction leakage (under 1 ppm at tt), while the drain coil Ld
alone reads about 0.7 % low because Rsh, across Ld, carries the rest.

M3's current is its drop across Raux, v(sa) - v(s), over Raux's value. Raux is
measured in the same deck at a second operating point, where M1's gate is moved 1 V
below its bias, so that Ls carries M3's current alone. M1's current is the core current
less M3's. At tt these read within 0.01 % of the schematic's device currents.

The terms g1, g2 and g3 are least-squares cubic coefficients of the core current over
+/-0.07 V of gate offset (from a sweep over +/-0.09 V in 2 mV steps), not derivatives at
the bias point. M1's set comes from the vbm offset and M3's from the vba offset. Note
that each set holds the other device's response to the small move of `s` through Ls's
resistance, so at tt the g3 of each set reads a few percent below that of the swept
device's own drain current. M3 sees k times M1's gate voltage through the Cc divider,
where k is |v(ga)/v(g)| from an AC run at 2.44 GHz. The balance is
|g3 M3| k^3 / |g3 M1|, so the DC terms cancel where it is 1.

If you add a probe of a device inside alolin_rfcore (`@m...[id]`), run that bench with
`--schematic`, because the extraction renumbers the core's devices. The follower
current comes from the `power` and `sp` benches, whose device lies in alolin_buffer,
which is never drawn.

## IM3 phasors

The two-tone records of `d` and `rfout` are fitted as in the sign-off IIP3 post (a
least-squares fit of every product frequency over the last 50 ns of the record, phases
counted from the record's time zero). Each IM3 product is
divided by its fundamental's amplitude and turned back by the phase of the tones that
make it, 2 phi1 - phi2 for 2f1-f2 (low) and 2 phi2 - phi1 for 2f2-f1 (high), where phi
is the phase of each fundamental at that node. A memoryless cubic then reads a real
number, at 180 degrees when it compresses and 0 degrees when it expands, and its
magnitude is the ratio of IM3 to fundamental that the IIP3 formula uses.

The auxiliary's vector at a code is the product at that code less the product at code 0,
at the same node and side. The table gives its magnitude over the code-0 product and
its angle from the exact opposite of the code-0 product, positive where it leads. A
ratio of 1 at 0 degrees cancels the product completely. The best code is the code of
the highest IIP3 at rfout, the lower code on a tie.

## Crossed corners

`review/alolin_review.toml` includes `signoff/alolin.toml`, so it has the sign-off's
corners, benches and netlists, and adds the review benches and the crossings below. A
crossing that moves into the sign-off configuration should leave this list, so that
each corner is defined once. Each crossing runs at its process's code, set at 27 C
and 1.8 V. ss with high and ff with low resistors and capacitors are crossed at one end
only, because the other end is a locked corner (ss_hot, ff_cold). ff with high
resistors and capacitors was the worst crossing for IIP3, cold at 1.98 V in the third
revision and hot at 1.62 V in the fourth, and both are now corners of the sign-off
configuration (`ff_rchigh_cold`, `ff_rchigh_hot`), which this configuration includes,
so they are not listed again here.

| Crossing | Process | Resistors and capacitors | Temperature (C) | Supply (V) | trim_corner |
| --- | --- | --- | --- | --- | --- |
| sf_cold | sf | typical | -20 | 1.98 | 0 |
| sf_hot | sf | typical | 85 | 1.62 | 0 |
| fs_cold | fs | typical | -20 | 1.98 | 0 |
| fs_hot | fs | typical | 85 | 1.62 | 0 |
| ss_rclow_cold | ss | low | -20 | 1.98 | 1 |
| ss_rclow_hot | ss | low | 85 | 1.62 | 1 |
| ss_rchigh_cold | ss | high | -20 | 1.98 | 1 |
| ff_rclow_hot | ff | low | 85 | 1.62 | 2 |

`review-crossed` runs the sign-off benches `ac`, `noise`, `sp`, `iip3`, `power` and
`aux` once at each crossing. The table marks a figure that misses its row's limit, which
is read from the sign-off configuration, and names the worst crossing of each row. The
specification judges supply power at tt alone, and the table holds every crossing to
the same 10 mW. The results of the last run are in `review/crossed.md`.

## Running

Every target depends on `netlists venv`, runs `signoff sim review/alolin_review.toml`
on two cores with mismatch samples left out, and prints its table on stdout and to
`build/review/NAME.txt`. The run folders are kept in `build/review/NAME/spec`. You run
one from the project root:

```
make review-phasors
```

The times in the table are wall-clock times on two cores of the build machine.

| Target | Runs | Prints | Time here |
| --- | --- | --- | --- |
| `review-gterms` | `gterms` at tt | M1's and M3's current, g1, g2 and g3 at the table code, Raux, k and the balance | 6 s |
| `review-r6` | `codes` at tt | g3 of M1 and M3, k, \|g3 M1\| k^-3 and the balance for codes 0 to 15, and the code where the balance crosses 1 | 16 s |
| `review-r2` | `codes`, then `phasors` at tt | two-tone IIP3 at every code, the best code and the DC-predicted code for comparison | 155 s |
| `review-r8` | `gterms` at tt, ss_hot and ff_hot, each at -20, 27 and 85 C and 1.8 V | currents, g3 of both devices, k and the balance at each process's table code | 15 s |
| `review-r7` | `stages` at tt | input-referred IIP3 at x, d and rfout at the table code and at code 0, the follower's share and the limiting stage | 34 s |
| `review-r4` | `sp` and `power` at tt | the follower current from each bench and their difference | 6 s |
| `review-phasors` | `phasors` at tt, ss_hot and ff_hot, at 27 C and 1.8 V | IIP3 at d and rfout against code, and IM3 phasors at code 0, the table code and the best code | 365 s |
| `review-currents` | `gterms` and `power` at the sign-off's corners and the crossings | M1's current and its spread against tt, M3's and the follower's current and the supply power | 34 s |
| `review-crossed` | `ac`, `noise`, `sp`, `iip3`, `power` and `aux` at the crossings | the crossed-corner table | 130 s |

In `review-r8` and `review-phasors` the ss and ff rows use the ss_hot and ff_hot corners
(models, resistors and capacitors of that process) with the temperature and supply set
by `--at`. The phasor runs are split into two parts of eight codes each (`--at parts=2
--at part=0,1`), so that both cores share a corner's sixteen transients.

A target exits non-zero when `signoff sim` is missing, exits other than 0 or 1, exits 1
with no missed row, or reports a run or post that failed. It also fails when a run
folder or log is missing, a figure is absent, unparsed or not finite, or a post refuses
its data. A row that misses its limit is a result, not an error, so `review-crossed`
and `review-currents` print it and exit 0. When a run of `review-crossed` fails, its
figures read `none`, the failed runs are listed under the table, and the target exits 1.
`review-r4` exits 1 when the two follower currents differ by more than 5 %.

## Benches

Every post is a command of `meas/terms.py` and reads its raw files from
`$SIGNOFF_DIR`. Each deck also prints `table_code`, the code of `spice/trim.spice` at
the corner.

| Bench | Deck | Raw files | Figures |
| --- | --- | --- | --- |
| `gterms` | `review/gterms.sp` | `bias.raw`, `alone.raw` (operating points), `m1.raw`, `m3.raw` (DC sweeps), `divider.raw` (AC) | `core_ma`, `m1_ma`, `m3_ma`, `raux_ohm`, `m1_g1`, `m1_g2`, `m1_g3`, the same for `m3`, `k`, `balance` |
| `codes` | `review/codes.sp` | `m1_cN.raw`, `m3_cN.raw`, `divider_cN.raw` for N = 0 to 15 | `m1_g3_cN`, `m3_g3_cN`, `k_cN`, `balance_cN`, `cancel_code`, `closest_code` |
| `stages` | `review/stages.sp` | `stages.raw` (table code), `stages_c0.raw` | `iip3_rfout_dbm`, `iip3_d_dbm`, `iip3_x_dbm`, `follower_share_db`, the same with `_c0` |
| `phasors` | `review/phasors.sp` | `phasors_cN.raw` for the codes of its part | `iip3_d_cN`, `iip3_rfout_cN`, and `im3_SIDE_NODE_re_cN`, `im3_SIDE_NODE_im_cN` for sides low and high and nodes d and rfout |

You can run a bench alone while working, for example
`signoff sim review/alolin_review.toml gterms --corner tt --samples 0`.

## Reading the results

`cancel_code` is interpolated linearly between the two codes where the balance first
crosses 1, and `closest_code` is the code whose balance is nearest 1. When the balance
never crosses 1, the `codes` post fails, so `review-r6` and `review-r2` fail too.

The two-tone benches use the tones, source, load and tolerances of `benches/iip3.sp`
(-30 dBm per tone at 2.43 and 2.45 GHz), so the table code's row of `review-r2`
repeats the sign-off IIP3 at tt. In `review-r7` the intercept at each node is referred
to the source power, so the follower's share is the IIP3 at d less the IIP3 at rfout.
When the IM3 products of core and follower add in phase, a share of 3 dB means that
both contribute equally, and the table names the follower as the limiting stage above
3 dB and the core below it. The x node is printed for information only, because its
voltage also holds the cascode's own nonlinear input impedance.

`review-r4` compares the follower current at the operating point of the `sp` bench with
the average over 14 to 16 us of the `power` bench's power-up transient. The two must
agree within 5 % of the `power` value.

## Trim, yield and model records

These targets have files of their own (`review/trim.mk`, `review/yield.mk`,
`review/corners.mk`, `review/records.mk`) and run more cores. `review-mismatch`
tabulates the resolved intercept (`iip3_resolved_dbm`), so a sample left under the
measurement floor stops it with an error.

| Target | Runs | Writes | Time here |
| --- | --- | --- | --- |
| `review-trim` | `trim_all` (every code) at tt, ss_cold and ff_cold | `build/review/trim.txt`, IIP3 against every code and the table code's deficit | about 20 minutes on 3 cores |
| `review-yield` | `yield_two_tone` on the first 20 mismatch samples at ss_cold and ss_hot (`YIELD_SAMPLES`) | `build/review/yield.txt`, the model's prediction against the transistors' two-tone per sample, with the mean, sigma and worst difference, and the slope and correlation of prediction against transistors | about 15 minutes on 6 cores |
| `review-mismatch` | the sign-off `iip3` bench on 100 fixed-seed mismatch samples at ss_hot (`MISMATCH_SAMPLES`, `MISMATCH_CORNER`) | `build/review/mismatch.txt`, minimum, 5th percentile, median, mean, sigma, mean less three sigma and the count under -8 dBm, for seeds 1 to 20 and for all, with the two-tone gain's spread and its correlation with IIP3 | about 15 minutes on 8 cores |
| `review-supply` | the `iip3` bench at tt, ss_cold and ff_cold at 27 C and 1.62, 1.8 and 1.98 V, each at its process's table code | `build/review/supply.txt` | about 3 minutes on 8 cores |
| `review-model-codes` | the `model` bench at tt with `--at code=7` and `--at code=13` | `build/review/model_codes.txt`, the code run, the model's and the transistors' IIP3 and their difference | about 4 minutes on 1 core |
| `review-op` | `review/op.sp` at the locked corners with `--schematic` | `build/review/op.txt` and each run's log: Vds, Vdsat, current and gm/Id of every signal and bias device, x, vcas and d | 1 minute on 2 cores |
| `records-code` | the model at every code, 27 C and 1.8 V, at the six sign-off corners | `build/records/iip3_code.csv` | 10 minutes on 3 cores |
| `records-power` | the model at -40 to -10 dBm per tone in 2 dB steps at the six corners | `build/records/iip3_power.csv` | 3 minutes on 3 cores |
| `records-temp` | the model at -20, 0, 27, 50 and 85 C at 1.8 V and each process's code | `build/records/iip3_temp.csv` | 2 minutes on 3 cores |
| `records` | the three records in turn | as above | |

The records come from `review/records.toml` and `meas/records.py`. Every point runs the
model's block simulations on the netlist under test and then its two-tone. A point that
fails is written to `build/records/failures.csv` with its error, the other points are
kept, and the target exits 1. The last run of `records-power` failed at 10 of its 96
points, between -22 and -10 dBm per tone, where the model's cubic laws are used far past
the swing that they were fitted over (design notes).


## Large-signal record

`make review-large` runs `review/large.py`, which simulates three benches at tt and ss_hot
at the trim table's code and writes `review/large.md`. It takes about 28 minutes on two
cores.

| Bench | Deck | Levels | Figures in the record |
| --- | --- | --- | --- |
| `large_iip3` | `review/large_iip3.sp` | -40, -30, -25, -20, -17 and -14 dBm per tone (`--at pin=`) | IIP3, gain at 2.43 GHz and the IM3 slope between levels |
| `p1db` | `benches/p1db.sp` | -20, -14, -12, -10, -8 and -6 dBm (`--at pin=`) | compression and second harmonic at each level, P1dB by interpolation |
| `desense` | `benches/desense.sp` | blockers of -25, -20, -15 and -10 dBm each (`--at pblock=`) | desensitisation of the -60 dBm tone, the fit's floor, the gain at the blockers' frequencies |

`large_iip3` is the iip3 bench with the level as a parameter. Its post reads the level from
the source's waveform and bounds an IM3 product under the floor, as the iip3 post does.
The target fails when a run or post fails, a figure is missing, or the compression does
not bracket 1 dB at a corner. You can write the record again from the last runs, without
simulating, with `build/venv/bin/python -m review.large --reuse`.


## Drawn core

These targets are in `review/layout.mk`. `review-rc-gate` and `review-lod` run on the
core alone, through copies of `signoff/alolin_rfcore.toml` that the target writes into
`build/review/core/`, one with capacitance only and one with resistance extracted.

| Target | Runs | Writes | Time here |
| --- | --- | --- | --- |
| `review-rc-gate` | `review/gate_z.sp` at tt on both extractions: the core at its bias point (s and sa at 0, x at 0.45 V, d at vdd, vcas at 1.3 V, g at 0.6 V and ga at 0.45 V through 1 H), a 1 A ac current into one gate port at a time | `build/review/core/gate_resistance.txt`, Re(Z) at 2.44 GHz of g, ga and vcas with resistance less the same without, against 2, 3 and 5 ohm | 20 s |
| `review-lod` | a deck that `review/lod.py` writes from the layout's context file: Mb1 as a diode fed with 1.6 mA / 8.75 mirrored into M1's 70 fingers, and M3r fed with 18 uA mirrored into one unit, each finger a device of its own, with and without its drawn SA and SB | `build/review/core/lod.txt`, both ratios against nominal | 10 s |
| `review-rc` | `noise`, `ac` and `sp` at tt and ss_hot with `build/review/alolin_rc.toml`, the sign-off configuration with the core's resistance extracted (made from `signoff/alolin.toml` by the target) | `build/review/rc.txt` | about a minute on 2 cores |
| `review-rc-nets` | `review/noise_nets.sp`, `ac` and `sp` at ss_hot on both extractions, then the noise deck again with the core's resistors of one net at a time scaled by 1e-3 (`review/rc_nets.py`) | `build/review/nets/nets.txt`, NF at 2.44 GHz with each net's resistance shorted | under a minute on 2 cores |

The drains of the mirrored devices in `review-lod` sit at their diode's voltage, so the
nominal ratios are exactly 8.75 and 5.5 without SA and SB. The extraction places each gate
at one point of its finger, so `review-rc-gate` and `review-rc` read the finger part of
the gate resistance about three times higher than a distributed gate would.
