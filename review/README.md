# alolin design-review runs

These runs look inside alolin's third-order cancellation. The main device M1 and the
auxiliary M3 both drain into the cascode node x, and the auxiliary's positive g3 is meant
to cancel the main device's negative g3 at M1's gate. The benches instantiate
`alolin_wiring` with its bias feeds opened, so that a DC offset source can sweep one
gate at a time while the other keeps its bias. Each device's drain current is read as
its own `[id]`, because the cascode and the degeneration coil carry the sum of both
devices' currents. The two-tone benches use the product cell `alolin_lna` as the
sign-off IIP3 bench does.

The terms g1, g2 and g3 are least-squares cubic coefficients over +/-0.07 V of gate
offset (from a sweep over +/-0.09 V in 2 mV steps), not derivatives at the bias point.
M3 sees k times M1's gate voltage through the Cc divider, where k is |v(ga)/v(g)| from
an AC run at 2.44 GHz. The balance is |g3 M3| k^3 / |g3 M1|, so the DC terms cancel
where it is 1.

## Running

Every target depends on `netlists venv`, runs `signoff sim` with at most 3 cores, and
prints its table on stdout and to `build/review/NAME.txt`. The simulation folders are
kept in `build/review/NAME/spec`. A target exits non-zero when `signoff sim` fails or
is missing, a run folder or post log is missing, a figure is absent, unparsed or not
finite, or a post refuses its data. You run one from the project root:

```
make review-r6
```

| Target | Runs | Prints | Time here |
| --- | --- | --- | --- |
| `review-gterms` | `gterms` at tt | M1's and M3's bias current, g1, g2 and g3 at the tt code, k and the balance | 3 s |
| `review-r6` | `codes` at tt | g3 of M1 and M3, k, \|g3 M1\| k^-3 and the balance for codes 0 to 15, and the code where the balance crosses 1 | 8 s |
| `review-r2` | `codes` and `twotone` at tt | two-tone IIP3 at codes 0 and 6 to 11, the best code, and the DC-predicted code for comparison | 56 s |
| `review-r8` | `gterms` at tt, ss_hot and ff_hot, each at -20, 27 and 85 C and 1.8 V | bias currents, g3 of both devices, k and the balance at each process's held code | 5 s |
| `review-r7` | `stages` at tt | input-referred IIP3 at x, d and rfout, the follower's share and the limiting stage | 8 s |
| `review-r4` | `sp` and `power` of `signoff/alolin.toml` at tt | the follower current from each bench and their difference | 2 s |

The held codes are read from `spice/trim.spice`. In `review-r8` the ss and ff rows use
the ss_hot and ff_hot corners (models, resistors and capacitors of that process) with
the temperature and supply set by `--at`.

## Benches

The benches are listed in `review/alolin_review.toml`, which includes the limits file
for its corners and repeats the cell library of `signoff/alolin.toml`. It is kept out of
`signoff/` so that CI does not run it. Every post is a command of `meas/terms.py` and
reads its raw files from `$SIGNOFF_DIR`.

| Bench | Deck | Raw files | Figures |
| --- | --- | --- | --- |
| `gterms` | `review/gterms.sp` | `m1.raw`, `m3.raw`, `divider.raw` | `m1_id_ma`, `m1_g1`, `m1_g2`, `m1_g3`, the same for `m3`, `k`, `balance` |
| `codes` | `review/codes.sp` | `m1_cN.raw`, `m3_cN.raw`, `divider_cN.raw` for N = 0 to 15 | `m1_g3_cN`, `m3_g3_cN`, `k_cN`, `balance_cN`, `cancel_code`, `closest_code` |
| `twotone` | `review/twotone.sp` | `iip3_cN.raw` for N = 0 and 6 to 11 | `iip3_cN`, `best_code`, `best_iip3_dbm` |
| `stages` | `review/stages.sp` | `stages.raw` | `iip3_rfout_dbm`, `iip3_d_dbm`, `iip3_x_dbm`, `follower_share_db` |

You can run a bench alone while working, for example
`signoff sim review/alolin_review.toml codes --corner tt --schematic`. The `--schematic`
flag keeps the device names that the `[id]` probes need once a layout exists.

## Reading the results

`cancel_code` is interpolated linearly between the two codes where the balance first
crosses 1, and `closest_code` is the code whose balance is nearest 1. When the balance
never crosses 1, the `codes` post fails, so `review-r6` and `review-r2` fail too.

The two-tone benches use the tones, source, load and tolerances of `benches/iip3.sp`
(-30 dBm per tone at 2.43 and 2.45 GHz), so code 8 of `review-r2` repeats the sign-off
IIP3 at tt. In `review-r7` the intercept at each node is referred to the source power,
so the follower's share is the IIP3 at d less the IIP3 at rfout. When the IM3 products
of core and follower add in phase, a share of 3 dB means that both contribute equally.
The table names the follower as the limiting stage above 3 dB and the core below it.
The x node is printed for information only, because its voltage also holds the
cascode's own nonlinear input impedance.

`review-r4` compares the follower current at the operating point of the `sp` bench with
the average over 14 to 16 us of the `power` bench's power-up transient. The two must
agree within 5 % of the `power` value, and the target exits non-zero when they do not.
