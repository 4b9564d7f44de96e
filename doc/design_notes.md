# Design notes

Each entry is a design failure met while the first cut was built, with its cause and
the fix. Figures are from `signoff sim` runs on the schematic netlists unless an entry
says otherwise.

## PMOS mirror devices failed to simulate

A PMOS mirror drawn as `W=6 nf=6` (and `W=6 nf=3`) stopped ngspice with "u0 at current
temperature is not positive", and `W=4 nf=4` carried a fifteenth of the current per
micron of `W=2 nf=2`. The kit's pfet_01v8 bins break for some total widths when `nf` is
above 1. Every PMOS in alolin_bias is therefore a single finger (`nf=1`, widths 8 to
24 um at L = 1 um), whose current per micron varies by under 5% across those widths.

## Narrow M1 bias diode

With the M1 bias diode at W = 0.5 um, M1 carried 2.1 mA instead of 1.6 mA, because the
narrow device has a higher threshold than M1's 5 um fingers. The diode is now 1 um wide,
and its feed current (Mp1) was trimmed in simulation until M1 carried 1.59 mA at tt.

## Two-tone IIP3 read 1.6 dB low with the default tolerances

At ngspice's default reltol (1e-3) the same circuit read -1.63 dBm, at 1e-4 -0.05 dBm and
at 1e-5 +0.04 dBm, with the floor 8 dB lower each step. The iip3 and ds benches set
`reltol=1e-5 abstol=1e-14 vntol=1e-9`, which costs about 4 s a run.

## Hand runs disagreed with the sign-off

Plain ngspice runs gave 1.58 mA in M1 and a 6.3 dB gain from the auxiliary, while the
same netlist under `signoff sim` gave 1.46 mA and 4.9 dB. The sign-off runs ngspice with
`ngbehavior=hsa`, under which the kit's models are binned by finger width; plain runs bin
multi-finger devices by their total width. Every figure of this project is now taken
under the sign-off's settings, and the mirrors were retrimmed there.

## The auxiliary's cancellation saturated

With Raux at 20 ohm the ds bench gave 4.7 dB over code 0 at tt, and the IIP3 moved by
under 0.3 dB between codes 4 and 14. The IM3 phasors showed that the auxiliary's
contribution stopped growing with its current: I*Raux of 3 to 4 mV and the shared
degeneration move M3 past the peak of its degenerated third-order term. Raux went to
5 ohm and then to 2.5 ohm (I*Raux near 0.6 mV at code 7). The two-tone optimum at tt
now puts 0.24 mA in M3, twice the 0.12 mA first planned, and the bias generator draws
85 uA with the reference, so the auxiliary and the bias take 0.33 mA where the
specification names about 0.2 mA. The supply power stays at 6.5 mW.

## The follower and the cascode node limited the cancelled core

With Raux at 5 ohm the best IIP3 at the tank node was 1.4 dB above that at rfout, and
the node x carried IM3 through its capacitance. The 150 fF load draws about a third of
the follower's bias current at -30 dBm per tone. From a best IIP3 of +0.25 dBm at tt
(4.9 dB over code 0), each change alone gave: Raux 2.5 ohm +0.3 dB, M2 at 150 um (three
times M1, for a lower overdrive) +0.4 dB, the follower at 1.6 mA instead of 1.4 mA
+0.7 dB. All three together gave +1.9 dBm and 6.6 dB over code 0. The supply power is
6.5 mW, inside the 10 mW limit, although the follower is above the 1.0 to 1.2 mA of the
original budget.

## Noise figure over 5 dB at ss_hot

The first cut read 5.8 dB at ss_hot. The tank peaked below the band at the slow corner
(its MIM capacitance is high there), so the gain at 2.44 GHz fell by 2 dB and the
follower and its sink made 30% of the noise. The tank is now centred slightly higher
(Ct 27 um square instead of 29), loaded by 680 ohm instead of 400 ohm, the sink is 1 um
long for a lower gm, and the input network uses an 11 nH gate coil with a smaller Cex for
a higher input Q. The noise figure at ss_hot became 4.7 dB. The higher input Q costs
linearity: the best IIP3 at tt fell to -0.2 dBm and the gain over code 0 to 5.7 dB.

A larger Cc (below) then raised the noise figure at ss_hot to 4.8 dB. The gate coil went
to 12.5 nH with Cex 6 um square, and the two gate-bias resistors were doubled (Rb 22 kohm,
Rba 43 kohm). The noise figure at ss_hot is now 4.5 dB and at tt 3.53 dB (the stretch row
of 3.5 dB is missed by 0.03 dB), and the gain at ff_cold is 19.8 dB.

## The Cc divider was below the plan's 0.95

Cc was first 1.9 pF, about 16 times M3's 0.12 pF gate capacitance, and at 2.6 pF the AC
run still gave a divider of 0.91 at 2.44 GHz, because M3's input admittance there is
larger than its DC gate capacitance. Cc is now 4.6 pF (48 um square) and the divider is
0.95 (`review-gterms`). The best IIP3 at tt went from -0.16 dBm (1.9 pF) to +0.47 dBm
(2.6 pF) and +1.22 dBm (4.6 pF), before the noise changes above took 0.7 dB back.

## The replica does not sit in weak inversion

The replica M3r runs at 3.7 uA/um, in moderate inversion, so a ladder drop of 78 mV gave
M3 232 uA where the weak-inversion law predicted 77 uA. The ladder's fixed resistor R0 was
set by simulation so that code 8 is the optimum at tt.

## M1's current does not track across process (open)

`review-r8` shows M1 at 1.59 mA at tt but 2.06 mA at ff and 27 C, and 2.44 mA at ff and
-20 C, all at 1.8 V. The bias diode Mb1 is 1 um wide while M1's fingers are 5 um wide,
and the narrow-width shift of the threshold differs between the process corners, so the
1:100 mirror is not a true ratio. Every row still holds at the corners, but the core's
current, and with it the code range, moves more than it should. The fix planned with the
corner and mismatch work is a bias diode built from the same finger width as M1.

## Trim codes

The codes in `spice/trim.spice` were picked as the highest two-tone IIP3 at 27 C and
1.8 V for each process (the iip3 bench with `--at temp=27 --at vdd=1.8`), on the
present netlists. The optimum is flat, so neighbouring codes differ by hundredths of
a dB.

| Process | Codes run | Best code | IIP3 at the best code | Code 0 |
|---|---|---|---|---|
| tt | 0, 5 to 12 | 7 | +0.53 dBm | -6.6 dBm |
| ss | 5 to 10 | 8 | +0.82 dBm | not run |
| ff | 9 to 15 | 13 | -2.20 dBm | not run |

## Operating points

The operating points were read from ngspice `op` runs of `alolin_lna` under the
sign-off's settings, at tt (1.8 V, code 7) and at the ss process with 1.62 V (code 8),
the corner with the least headroom. Every device that carries signal or bias current is
saturated there: the follower sink Msk has 0.59 V across it against a saturation voltage
of 0.38 V, the cascode M2 0.89 V against 0.10 V, M1 0.71 V against 0.14 V, M3 0.71 V
against 0.05 V, and the PMOS mirror outputs at least 0.50 V against 0.17 V. M3 sits at
gm/Id 19 at tt, near weak inversion, and M1 at 9.5. The ladder switches carry the ladder
current in triode, and the pass switch carries no DC current, as intended.
