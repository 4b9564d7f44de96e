# Design notes

Each entry is a design failure met while alolin was built, with its cause and the fix.
Figures are from `signoff sim` runs on the schematic netlists unless an entry says
otherwise. A trial netlist is a copy of the netlists with the changes that an entry
names, run through `signoff sim` with the sign-off's settings.

## First revision

### PMOS mirror devices failed to simulate

A PMOS mirror drawn as `W=6 nf=6` (and `W=6 nf=3`) stopped ngspice with "u0 at current
temperature is not positive", and `W=4 nf=4` carried a fifteenth of the current per
micron of `W=2 nf=2`. The kit's pfet_01v8 bins break for some total widths when `nf` is
above 1. Every PMOS in alolin_bias is therefore a single finger (`nf=1`, widths 8 to
24 um at L = 1 um), whose current per micron varies by under 5% across those widths.

### Narrow M1 bias diode

With the M1 bias diode at W = 0.5 um, M1 carried 2.1 mA instead of 1.6 mA, because the
narrow device has a higher threshold than M1's 5 um fingers. The diode is now 1 um wide,
and its feed current (Mp1) was trimmed in simulation until M1 carried 1.59 mA at tt.

### Two-tone IIP3 read 1.6 dB low with the default tolerances

At ngspice's default reltol (1e-3) the same circuit read -1.63 dBm, at 1e-4 -0.05 dBm and
at 1e-5 +0.04 dBm, with the floor 8 dB lower each step. The iip3 and ds benches set
`reltol=1e-5 abstol=1e-14 vntol=1e-9`, which costs about 4 s a run.

### Hand runs disagreed with the sign-off

Plain ngspice runs gave 1.58 mA in M1 and a 6.3 dB gain from the auxiliary, while the
same netlist under `signoff sim` gave 1.46 mA and 4.9 dB. The sign-off runs ngspice with
`ngbehavior=hsa`, under which the kit's models are binned by finger width; plain runs bin
multi-finger devices by their total width. Every figure of this project is now taken
under the sign-off's settings, and the mirrors were retrimmed there.

### The auxiliary's cancellation saturated

With Raux at 20 ohm the ds bench gave 4.7 dB over code 0 at tt, and the IIP3 moved by
under 0.3 dB between codes 4 and 14. The IM3 phasors showed that the auxiliary's
contribution stopped growing with its current: I*Raux of 3 to 4 mV and the shared
degeneration move M3 past the peak of its degenerated third-order term. Raux went to
5 ohm and then to 2.5 ohm (I*Raux near 0.6 mV at code 7). The two-tone optimum at tt
now puts 0.24 mA in M3, twice the 0.12 mA first planned, and the bias generator draws
85 uA with the reference, so the auxiliary and the bias take 0.33 mA where the
specification names about 0.2 mA. The supply power stays at 6.5 mW.

### The follower and the cascode node limited the cancelled core

With Raux at 5 ohm the best IIP3 at the tank node was 1.4 dB above that at rfout, and
the node x carried IM3 through its capacitance. The 150 fF load draws about a third of
the follower's bias current at -30 dBm per tone. From a best IIP3 of +0.25 dBm at tt
(4.9 dB over code 0), each change alone gave: Raux 2.5 ohm +0.3 dB, M2 at 150 um (three
times M1, for a lower overdrive) +0.4 dB, the follower at 1.6 mA instead of 1.4 mA
+0.7 dB. All three together gave +1.9 dBm and 6.6 dB over code 0. The supply power is
6.5 mW, inside the 10 mW limit, although the follower is above the 1.0 to 1.2 mA of the
original budget.

### Noise figure over 5 dB at ss_hot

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

### The Cc divider was below the plan's 0.95

Cc was first 1.9 pF, about 16 times M3's 0.12 pF gate capacitance, and at 2.6 pF the AC
run still gave a divider of 0.91 at 2.44 GHz, because M3's input admittance there is
larger than its DC gate capacitance. Cc is now 4.6 pF (48 um square) and the divider is
0.95 (`review-gterms`). The best IIP3 at tt went from -0.16 dBm (1.9 pF) to +0.47 dBm
(2.6 pF) and +1.22 dBm (4.6 pF), before the noise changes above took 0.7 dB back.

### The replica does not sit in weak inversion

The replica M3r runs at 3.7 uA/um, in moderate inversion, so a ladder drop of 78 mV gave
M3 232 uA where the weak-inversion law predicted 77 uA. The ladder's fixed resistor R0 was
set by simulation so that code 8 is the optimum at tt.

### M1's current did not track across process

`review-r8` shows M1 at 1.59 mA at tt but 2.06 mA at ff and 27 C, and 2.44 mA at ff and
-20 C, all at 1.8 V. The bias diode Mb1 is 1 um wide while M1's fingers are 5 um wide,
and the narrow-width shift of the threshold differs between the process corners, so the
1:100 mirror is not a true ratio. M1 now has 1 um fingers and its bias diode Mb1 is one
such finger, so the ratio is a finger count (see the second revision below).

## Second revision

The entries below come from the revision that made the code trim, closed the corners
and drew the core.

### The code hardly trimmed

In the first cut, IIP3 at tt moved by about 1 dB over codes 1 to 15, so the ladder
acted as an on/off switch. M3 ran at 127 to 534 uA, past the peak of its third-order
term, and its IM3 vector sat 10 to 13 degrees off antiphase. M3 was redrawn at 400 um
in eight units with a 10 um replica finger, and the ladder step was raised from 510 to
750 ohm by design (7.5 mV, about 1.25 times M3's current a code) with R0 set so that the
optimum sits mid-range. In an operating point at tt and 27 C the drawn step R1 (W 2 um,
L 4.25 um) reads 890 ohm, about 8.9 mV a code at the 10 uA ladder current, because the
750 ohm figure left out the resistor's ends. On trial netlists (schematic, 27 C, 1.8 V) IIP3 then fell by
2.2 to 4.4 dB four codes either side of the best code at tt and ss, but only by 0.8 to
0.9 dB at ff, where the top was flat.

### The auxiliary's IM3 was 15 degrees off antiphase at ff

IM3 phasors on trial netlists (schematic, 27 C, 1.8 V, codes 7 and 9) put the
auxiliary's vector 6 degrees off antiphase at the tank node at tt but 13 to 15 degrees
off at ff, and another 4 degrees at rfout. The residual cannot be trimmed away, so the
ff curve was flat. Five changes were run against it:

| Attempt | Angle at rfout (degrees) | Result |
|---|---|---|
| None (400 um M3 at L = 0.15 um) | -10 at tt, -17 at ff | |
| 20 and 60 ohm in series with Cc | -15 and -24 at tt | wrong direction, the series resistance delays M3's drive |
| Raux 20 and 40 ohm | -14 and -13 at ff | 3 to 4 degrees, at the cost of M3's term growing with code |
| Cex 4 and 8 um | -16.5 and -18 at ff | no useful effect |
| M2 at 80 and 250 um | -16 and -17 at ff | no useful effect |
| M3 and M3r at L = 0.18 um | -6 at ff | fixed |

At L = 0.15 um the cascode node x modulates M3's current through drain-induced
barrier lowering, which adds a term in quadrature. M3 and its replica now use
L = 0.18 um. The longer device gave two thirds of the vector at the same code, so the
optimum moved up by about two codes.

### The wide auxiliary broke the input match and the noise figure

The 400 um M3 at L = 0.18 um adds about 0.3 pF to the gate through Cc, 60% of the
input capacitance. With the old 12.5 nH gate coil S11 rose to -3.5 dB and the noise
figure to 7.2 dB at tt. With the gate coil re-derived (7.5 nH) S11 was back at -12 dB,
but the noise figure was 4.7 dB at tt and 6.0 dB at ss_hot, because the larger input
capacitance lowers the input stage's effective transit frequency. Raising the gain
ahead of the follower brought the noise figure down but cost IIP3 one to one, because
the follower then limits (with a 200 um M3 and a 3.5 nH drain coil, 21 dB of gain left
+0.4 dBm at tt). The
fix took four changes together: M3 at 300 um in six units, M1 at 70 fingers of 1 um
for a higher gm/Id at the same 1.6 mA, a 3 nH drain coil with the tank peaked just
above the band so that about 17 dB of gain reaches the follower, and the follower at
120 um. The noise figure at ss_hot became 4.66 dB on the schematic.

### IIP3 at tt stops near +3 dBm

With the noise figure at ss_hot held under 5 dB, the gain ahead of the follower stays
near 17 dB, and the follower's own IM3, about 9 degrees from the core's, sets the
residual at rfout. On trial netlists (schematic, tt, 27 C, 1.8 V) three changes were
run against it:

| Attempt | Best IIP3 at tt | Cost |
|---|---|---|
| Follower 80 and 120 um instead of 40 um | +1.36 and +1.67 dBm against +1.08 | none, kept (120 um) |
| Follower at 2.4 mA | +3.19 dBm against +1.08 | 10.7 mW at ff_cold, over the limit |
| Tank peaked just above the band (Ct 22 instead of 23 um with the 3 nH coil, 1.3 dB less gain) | +2.43 dBm, against +1.0 to +1.6 dBm with the tank centred (M1 at 90 fingers) | about 0.1 dB of noise figure, kept |

The extracted core reads +2.99 dBm at code 10, 0.01 dB short of the +3 dBm aim.

### The extraction raised the noise figure at ss_hot over 5 dB

With alolin_rfcore extracted, the noise figure at ss_hot read 5.38 dB and S11 at tt
-11.3 dB: in the extraction of the present layout (`signoff extract`) g carries
27 fF, ga 38 fF and x 152 fF to every other net, the latter mostly the coupling between
M3's drain and source stripes. Cex (g to s) was
removed, because the auxiliary's branch already supplies more than the gate
capacitance that the match needs, and the gate coil went to 8 nH. The noise figure at
ss_hot is now 4.68 dB on the extracted core.

### M1's current moves with the supply and after extraction (open)

Mb1 is one finger of M1's 1 um finger, so the ratio is a finger count. On the extracted
core `review-currents` still reads M1 at -17.3% of tt at ss_cold (1.62 V) and +17.7%
to +19.7% at ff_cold and ff_hot (1.98 V), past the plan's 15%. Two effects add up:

- The supply: M2's gate is tied to vdd, so M1's drain follows the supply while Mb1's
  drain sits at its gate voltage, and at L = 0.15 um M1's current follows its drain
  voltage. The core draws about 0.3 mA more from 1.62 V to 1.8 V at ss_cold, on the
  schematic and on the extraction alike, and ss at 1.98 V reads +2% of tt.
- The extraction: the extracted core holds M1 as 70 devices of one finger, and at the
  slow and fast corners it draws about 0.2 mA less (ss_cold) and 0.3 mA more (ff_cold)
  than the schematic's single 70-finger device, while at tt the two agree within
  0.01%. The difference appears only at the process corners, which points at the
  kit's corner models treating a one-finger device and a 70-finger one differently.
  It was seen in the power bench's supply current and was not traced further.

Every row holds at those corners. A fixed gate bias for M2 (a diode stack fed from the
bias generator) would hold M1's drain still; it needs a new port on the drawn core and
a retrim, so it is left for the next revision and listed in the open items.

### The planted tank fault no longer failed the gain row

With the low-Q tank of this revision, a tank capacitor drawn 27 um square (tank near
2 GHz) still gave 12.1 dB at ss_hot, above the 11 dB limit. The planted fault is now
Ct drawn with two units (MF=2, as Cdc is drawn), which puts the tank near 1.8 GHz and
the gain at tt at 10.0 dB.

### High-IIP3 samples were refused by the intercept measurement

At tt one mismatch sample of an earlier trial netlist read about +10.5 dBm, and its
2f1-f2 product lay only 8 dB above the empty bin, so the measurement refused it and
the row failed. The refusal is kept, because a product under the floor cannot be
measured. The mismatch rows run at the slow corners, where IIP3 is lower, and tt is
not sampled in CI.

### Layout

The first Magic run reported 1048 via1 enclosure errors, because the generator's
source and drain stripes are 0.23 um wide and a via1 needs more metal around it. The
script widens the metal1 around every via1 on a stripe. The single-finger diodes'
unused bottom gate contact failed the metal1 minimum area, so both gate contacts are
joined to the drain. The generator silently clamps res_generic_po to 1.65 um, so the
script lowers its minimum length to draw Raux at 1 um. A Raux wider than the M3 row
reached under M1 and shorted s to sa, so Raux never extends left of the row.

## Third revision: the model

The entries below come from building the Verilog-A model (`model/alolin_lna.va`) and
its block extraction (`meas/model.py`). Every figure is from the `model` bench of
`signoff/alolin.toml` at the corner's code, run with `signoff sim` on a copy of the
configuration, with alolin_rfcore extracted from its layout. The transistors' IIP3 in
each comparison is the same bench's own two-tone.

### OpenVAF compiled one form of the device currents wrongly

With M1's and M3's drain terms written as two branch contributions, `I(x, s)` and
`I(x, sa)`, each holding a term in its own branch voltage, the compiled model, with tt's
parameters in a one-point AC run at 2.44 GHz, gave a gain of 3.02 at rfout where a plain SPICE netlist of the same elements gave 3.75,
even with those terms set to zero. Removing either term restored 3.75. The currents
are now written as contributions from x, s and sa to the reference. A test compiles
the model and compares its two-tone and AC response with an independent SPICE
rendering of the same equations (`tests/test_meas_model.py`). The failing form no
longer fails with the OpenVAF on this machine when rebuilt in isolation, so the test
shows that the comparison catches wrong equations, not that exact fault.

### A model built from DC laws alone read 1.6 dB low at tt and 5 dB high at ss

The attempts, in order, with the model's IIP3 less the transistors' at the worst
corners (the first two at tt only):

| Attempt | Model | tt | ss_cold | ss_hot | Worst ff |
|---|---|---|---|---|---|
| 1 | g1, g2, g3 of both devices from the vbm and vba sweeps, linear capacitances from admittance runs, M2 and follower laws from DC sweeps | -1.6 dB | | | |
| 2 | M1's and M3's laws over gate and drain from a sweep of the drawn core alone, and gate charges that vary with the gate voltage | +1.0 dB | | | |
| 3 | as 2, with the drain row's lag beyond Cgd modelled as a delay of the whole channel current | -2.0 dB | -0.6 dB | +0.9 dB | -0.5 dB |
| 4 | as 2, with that lag as a linear transcapacitance and the gate charges depending on the gate-source voltage only | +3.9 dB | +2.0 dB | +3.6 dB | +1.0 dB |
| 5 | as 4, with the follower's cubic terms matched to a two-tone run of the buffer alone | +1.1 dB | +1.9 dB | +1.4 dB | +0.5 dB |
| 6 | as 5, with M1's and M3's cubics fitted over the gate swing of the model's own two-tone | +0.8 dB | +0.8 dB | +1.0 dB | +0.4 dB |

The causes, each found by a block run:

- The vba sweep read as the total core current is not M3's own law. When M3's current
  moves, s rises through Ls's series resistance and x moves through M2, and M1 answers
  both, so the sweep read M3's g3 18% under its own. The sweeps now split the core
  current by Raux's drop and fit each device against its own gate-source voltage, with
  its drain terms (taken from a sweep of the drawn core over gate and x) removed.
- The gate capacitance of the 300 um M3 rises by about 0.34 pF/V with its gate voltage,
  and the model's IIP3 moved by 3.6 dB either way with it. Runs at x offsets of
  20 mV showed no dependence on the drain, so every gate charge is a function of its
  own gate-source voltage.
- The drain row of M3 lags its gate by 59 fF more than Cgd (the kit's transcapacitance).
  Treated as a delay of the whole current, it also rotated M3's IM3 by 19 degrees and
  read 2 dB low at tt, but the measured transcapacitance changes by only 0.18 pF/V
  while gm changes elevenfold over the same 120 mV, so it is linear.
- The buffer's IM3 at 2.44 GHz, driven alone with two 90 mV tones into the mixer load,
  is 3.4 to 5.1 dB above what its DC law gives, although its capacitances hardly move
  with bias. The cause was not traced (the kit's model has a body resistance network,
  rbodymod = 1, which a DC law cannot hold). A cubic current and a cubic charge of the
  follower's gate-source voltage are now solved so that the law, run alone the same
  way, matches the buffer's two IM3 products; a check rerun must agree within 10%.
- M3's IM3 under two 24 mV tones on the drawn core alone was 37% below its cubic
  fitted over 70 mV at ss_cold (cold weak inversion, where the exponential's higher
  terms are large), while M1's and M2's matched their laws within 13%. The model now
  runs once to find each device's own two-tone peak swing (46 to 54 mV) and refits
  both cubics over it, the rule that the cubic-fit tests check against the Bessel
  answer.

### The extraction dropped the transcapacitance from the source nodes

The model's transcapacitance returns its current through s and sa, so it takes cm1
and cm3 off the own capacitance that the model shows at those nodes. The extraction
first set c_s and c_sa from the measured admittances without adding cm1 and cm3 back,
so a model extracted from its own admittances read c_s 4.5 fF and c_sa 13 fF low. The
model tests found it (`tests/test_meas_model.py`, a synthetic admittance set); the
extraction now adds both back, which moved the model's IIP3 at tt by 0.14 dB.

### Yield samples near a deep null could not be measured

In the first yield run (`signoff sim` of the `yield` bench on a copy of the
configuration) two of the first 84 samples failed, because the model's IM3
products lay only 8.4 and 9.6 dB above the empty bin, under the 10 dB that the
measurement needs. The floor was not the solver's tolerance (a tenfold tighter reltol
left it there) but the gate bias network still settling inside the 100 ns window. The
model's two-tone now runs for 320 ns, which puts the floor near -112 dB; the
transistors' runs keep 120 ns.

### The model's two-tone stops at high input power

In the input-power record (`make records-power`) the model's transient failed with
"timestep too small" at 10 of the 96 points, between -22 and -10 dBm per tone at five
of the six corners (listed in `build/records/failures.csv`). Its cubic laws are fitted
over the swing of -30 dBm tones, and far past that swing they lose monotonicity. The
record keeps the failed points as failures; the datasheet quotes the model only up to
about -20 dBm per tone.

### The yield bench was too slow for CI

A yield sample first took about 45 s, most of it in the follower's law swept over a
grid of 4469 points with the drawn core in the same deck, and the two hundred samples
would have added about two hours of CPU time. The follower is now swept in a deck of
its own, the gate sweeps of the drawn core use a coarser grid, and the trim bench in
CI sweeps the codes within four of the table's. A sample now takes about 20 s of CPU
time, and the 200 samples took 66 minutes of CPU time in an 18-minute run on a shared
machine.

## Fourth revision: the core as silicon sees it

The entries below come from redrawing alolin_rfcore for gate resistance and diffusion
context, moving M2's gate to the cascode bias vcas, restoring the code bits inside
alolin_ladder, and sizing Mb1 and the reference chain for matching. Unless an entry
says otherwise, the figures come from `signoff sim` of the sign-off configuration, with
alolin_rfcore extracted from its layout (capacitance only) and the other cells from
their schematics.

### The drawing hid its gate resistance from the sign-off

The third revision's M3 fingers were 10 um long and contacted at one end, which put
about 42 ohm at ga, and M1 about 8 ohm at g. The sign-off extracts capacitance only and
the kit's nfet models carry no gate resistance, so no row saw it, while NF at ss_hot
read 7.6 dB with Magic's resistance extraction. Every RF finger is now contacted at
both ends, each end with its own pair of cuts under m1 and m2 straps: M1 is 70 fingers
of 1 um, M2 60 fingers of 2.5 um, and M3 six units of 11 fingers of 4.55 um (300.3 um).
The layout script prints each device's gate resistance from its drawn geometry (M1
1.57, M2 2.32 and M3 2.38 ohm, straps included).

### Magic's resistance extraction reads a finger fed from both ends three times high

`make review-rc-gate` reads the gate resistance of each port as Re(Z) at 2.44 GHz with
resistance extracted less the capacitance-only figure: M1 1.98 ohm at g, M2 4.36 ohm at vcas and M3 6.70 ohm at ga, against 1.57, 2.32 and 2.38 ohm printed from the drawn geometry. Magic places each
transistor's gate at one point of its finger, so a finger contacted at both ends reads
about R_sq W / (4 L) where the distributed line gives R_sq W / (12 L): a test cell with
one 4.55 um M3 finger read 374 ohm against 122 ohm from the finger formula with its
contacts. This explains part of the 4 to 7 ohm that the straps seemed to add in the
third revision. Every budget (M1 2, M3 3, M2 5 ohm) is met by the drawn geometry, and
M1's and M2's are met on the extraction too, after the guard rings were strapped on
both sides. M3's is missed there, and the extraction is the netlist that the noise
figure with resistance (below) is simulated with, so the miss is listed in the open
items.

### A contact strip extracted as one node

The first redraw used a continuous strip of poly contacts along each gate row. Magic
extracted each strip as a single node, and the ports read 35, 6.3 and 75 ohm at g, ga
and vcas. Each finger end now has its own contact, and the RF devices are generated
without the generator's gate contacts (`topc 0 botc 0`), because the script's own
contacts overlapped the generator's and broke the licon and ct spacing rules.

### Full-width metal across the gate rows added capacitance at g and ga

The met3 plates of x, sa, s and d first crossed the gate rows as full sheets, which
took g to x from 7.0 to 16.3 fF. They now cross as 1 um legs, with a poly pad per
finger. Every 10 to 30 fF at ga or g still costs 0.11 to 0.16 dB of noise figure at
ss_hot (ga to x 16.8 fF, ga to vss 32.2 fF, ga to sa 20.4 fF, g to vss 20.5 fF).

### One dummy finger at each end left the mirrors off their ratios

With drawn SA, SB and SD passed to every finger (`make review-lod`), Mb1 and M3r with
one dummy finger at each end read M1-to-Mb1 and unit-to-replica ratios 5.8% and 12.7%
above nominal. With two dummy fingers at each end they read +3.8% (M1 to Mb1, 9.09 against 8.75) and +1.0% (unit to replica, 5.55 against 5.5).

### The centroid guard stopped the first placement

The script's centroid check found the M3 units 0.35 um off the replica's centre,
because the gate-bar gap sat on one side of the replica only. The same gap is now
placed on both sides.

### A two-diode cascode stack starved its feed

vcas first came from two diodes in series at 10 uA, which gave 1.70 V at tt and left
Mp4 with 0.10 V against its 0.17 V Vdsat, so it passed only 7.4 uA. Each diode at M1's
or M2's current density needs about 0.85 V. The bottom diode became the resistor Rc, so
one threshold sits in the stack and x follows Rc's drop: vcas is 1.27 V at tt, 1.36 V at
ss_cold and 1.17 V at ff_cold. A single-finger Mc2 gave vcas 22 mV of mismatch sigma;
at 4 um it is 13 mV.

### Ladder switches at four times their width were still too resistive

At ss_cold (1.62 V, -20 C) with code 15, switches of 40 um read 204 to 222 ohm against
the 990 ohm step, 0.21 to 0.23 of a step. At 60 um they read 140 to 149 ohm, 0.14 to
0.15 of a step. With the bits restored, `code_levels` reads no shift of vba at every
corner, where the third revision's ladder read 45.5 mV at ss_cold.

### The noise figure at ss_hot passed 5 dB on the redrawn core

With the redrawn core and the cascode bias, NF at ss_hot read 5.14 dB with M1 at
1.6 mA, and 5.17 dB with M2's gate tied back to vdd, so the rise came from the redrawn
core's capacitance at g and ga, not from vcas. The split of the noise at ss_hot (from
ngspice's per-device noise at 2.44 GHz) put M1 at 36%, the loss of Lg at 19%, the
cascode M2 at 18%, the loss of Ld at 9%, the follower at 5% and M3 at 4%; M2's share
was the same in the third revision (19%), and neither a smaller nor a larger M2 (40
or 90 fingers) lowered it. M1's current was raised, first to 1.8 mA and then to 2.0 mA
(Mp1 units from 80 to 99 um), and Lg lowered from 8 to 7.25 nH, which centres the match
on the new gate capacitance. NF at ss_hot is now 4.42 dB on the sign-off netlist
and S11 -11.1 dB or better at every corner, at 7.5 mW at tt. The current costs linearity: IIP3 at tt at the best code read
+5.4 dBm at 1.6 mA (code 10, first redraw), +3.1 dBm at 1.8 mA (code 11) and +1.9 dBm
at 2.0 mA (code 11), because M1's own third-order term and the gain ahead of the
follower both grow with it. The noise figure with resistance extracted (below) set
the current.

### Raux's end contacts added poly that the sign-off cannot see

The generator drew Raux's end contacts 1.985 um from its body. That unsilicided poly
adds about 4.6 ohm at each end to Raux's 2.5 ohm, and the capacitance-only netlist
never sees it. The contacts now sit 0.2 um from the body (`res_to_endcont 0.2`) and
Raux is drawn 60 um wide and 3 um long, the same 2.5 ohm, so that the single row of
end contacts adds about 1.2 ohm at each end.

### NF with resistance extracted stays near 5 dB at ss_hot

`make review-rc` runs noise, gain and match with alolin_rfcore extracted with
resistance. The third revision read 7.59 dB at ss_hot there. The attempts on the way
down, each at ss_hot:

| Attempt | NF with resistance | NF, capacitance only |
|---|---|---|
| first redraw, fingers contacted at both ends (M1 at 1.6 mA, M2's gate at vdd, Lg 8 nH) | 5.98 dB | 5.03 dB |
| the same with four cuts a contact and 1.6 um straps | 6.08 dB | 5.24 dB |
| the same with one cut and 0.3 um straps | 6.05 dB | 4.99 dB |
| second redraw with the cascode bias, at 2.44 GHz | 5.71 dB | 4.77 dB |
| Raux's end contacts moved in, guard rings strapped on both sides, Raux 60 by 3 um | 5.31 dB | 4.79 dB |
| M1 at 2.0 mA and Lg 7.25 nH, worst over the band | 4.94 dB | 4.42 dB |

The per-net share came from shorting the extracted resistors of one net at a time
(`make review-rc-nets`). Before the second redraw ga was worth 0.29 dB, s 0.27 dB,
sa 0.13 dB and vss 0.10 dB; after it ga is worth 0.31 dB, s 0.17 dB and the others under
0.05 dB. Most of what is left sits in the device terminals: Magic gives each gate and
each source of a finger one resistor (about 159, 280 and 381 ohm for a finger of M1, M2
and M3, against 67, 107 and 142 ohm from the distributed formula), so 2.7 of the 2.9
ohm between M1's sources and the s port are in the terminals, and the drawing cannot
move them without changing the devices. Drawing M3 as 22 fingers of 2.275 um a unit
halved its formula resistance but added about 30 fF at ga and made NF worse on both
netlists (4.90 and 5.29 dB), so it was dropped.

### IIP3 with the core's resistance extracted was not recorded

An `iip3` run at tt on the configuration with the core's resistance extracted (about
10,900 resistors) did not finish within signoff's 30-minute limit, so the effect of the
wiring on IIP3 is not recorded. The `aux` bench on the same netlist read gm*Raux 0.013 at
tt against 0.0066 on the sign-off netlist, because the wiring of sa and s adds to Raux;
that is still a quarter of the 0.05 that the own row allows.

### A mirror written with nf reads low on mismatch

In the schematic, Mb1 written as one 8-finger device gave M1's current 5.1% sigma over
mean over 20 samples at tt, and eight one-finger devices 6.5% (6.4% over 60), because a
device written with nf takes one mismatch draw for all its fingers. The extraction holds
one device a finger, and the row `bias_spread` is taken on it: 4.6% over seeds 1 to
20, 6.4% over 60 samples. Making Mref, Mn1 and Mlad 16 times their old area gave 6.3%,
so Mb1's eight fingers set most of the spread.

### M1's current over the corners

The third revision's schematic moved M1 by only -4.5% to +5.5% of tt over the corners,
so most of its -17% to +20% came from the extraction. With vcas, `bias_spread` at code
0 reads M1 from -9.6% (ff_cold) to +6.9% (ss_hot) of tt on the extraction. The rest is
the M1-to-Mb1 ratio, which falls from 6.66 at tt to 6.0 at ff_cold, because M1's drain
sits at 0.44 V and Mb1's at 0.88 V. x cannot rise further without starving Mp4 at
ss_cold, and a cascoded Mb1 would need another device in the core.

### The follower's two-tone deck took another mismatch draw

The yield bench's follower deck placed the buffer first, so its devices took other
devices' random numbers (R23). The block deck now places the cells in the whole
circuit's order, and the follower's two-tone deck, which holds the buffer alone to stay
short, takes the threshold shifts that the block deck drew for Msf and Msk. At ss_hot
samples 1 and 2 the follower current of the whole circuit, the block deck and the
two-tone deck agree: 1711.99 and 1758.24 uA in the sign-off run.

### The worst IIP3 crossing moved to the hot end

With the cascode bias and M1 at 2.0 mA, `make review-crossed` found the worst IIP3
crossing at ff with high resistors and capacitors at 85 C and 1.62 V (-2.30 dBm), no
longer at -20 C and 1.98 V (-1.47 dBm in the sign-off run). No row missed there, but the
crossing became the sign-off corner `ff_rchigh_hot`, so every row is held there in CI.

### CI time could not be cut on the two-tone

Three ways to shorten the two-tone were measured at tt on the extracted core and
rejected: 10 ns less settling moved IIP3 by +0.05 dB at tt, +0.12 dB at ss_hot and
-0.13 dB at ff_cold (the limit was 0.1 dB); `.options klu` gave the same IIP3 to 1e-5 dB
but ran 41.3 s against 40.7 s; a 6 ps time step in place of 4 ps saved 28% of the run
and moved IIP3 by +0.21 dB (8 ps +0.55 dB). The yield bench's follower law went from
4284 points to 99, which moved the model's IIP3 at tt by -0.002 dB. CI's time is in the
README and its miss in the open items.

## Fifth revision: the yield's per-sample cost

The yield bench extracts the model again for every mismatch sample, so its 200 samples
held about 45 % of CI's time. The cuts below leave every parameter coming from the
sample's own transistors, in the same decks, fit windows and tolerances. The "before"
runs used the branch's previous commit in a copy beside the new code, with the same
`signoff sim` commands (schematic cells, extracted core).

### The kit's HSPICE mode restarted every DC point

signoff's start-up file sets `ngbehavior=hsa`, under which ngspice runs a full
operating-point search at each point of a DC sweep instead of stepping from the last
solution. The vbm sweep of the whole circuit took 3264 Newton iterations for its 101
points, against 382 with the mode off. The core and block decks now unset `ngbehavior`
and source `benches/compat.ngs`, an empty command file, because ngspice takes up
its compatibility flags again whenever it reads a file. This is done after the netlist
and any code's `reset`, so the kit is still read in the mode that signoff chose. On one
sample (ss_hot, seed 1) the core deck went from 11.5 s to 2.5 s and the block deck
from 26 s to 8.9 s on an idle core, before the other cuts.

### The other cuts

| Cut | Saving | Effect |
| --- | --- | --- |
| DC sweeps stepped from the last point (above) | about 70 % of the core and block decks | all cuts together moved IIP3 by at most 0.00011 dB (below) |
| Admittances: one port of each block driven in each AC run, 6 runs in place of 16 | 10 operating points of the block deck | none, the blocks share only ideal sources |
| Block grids end on their fit windows: M1, M3 and M2 55 points each in place of 91, the follower 99 in place of 117 | 126 of 390 DC points | none, the points inside each window are the same |
| vbm and vba offsets swept over +/-0.12 V in place of +/-0.2 V, still in 4 mV steps | 80 of 202 DC points | none, the points inside the fit window are the same |
| Swing run of the model stopped at 120 ns in place of 320 ns | about 1 s a sample | gate swings moved by 2.5e-5 of themselves (ss_hot, seed 1) |

The offset sweep must cover the widest fit window, which is the initial 0.07 V or the
model's two-tone swing (42 to 50 mV at the seven corners). The gate-source voltage
follows the offset to within 3 %, so 0.12 V leaves room. A sample whose swing exceeds
about 0.11 V fails with a coverage error rather than a silent fit.

A looser `reltol` on the block deck, coarser 2-D grids and a shorter follower transient
were not tried.

### Time and figures

One sample (ss_hot, seed 1) was run by hand twice with the old and the new code, side
by side on cores of their own, with signoff's start-up file. The mean of the two is
given.

| Deck | Before (s) | After (s) |
| --- | --- | --- |
| `model_core.sp` | 12.8 | 2.0 |
| `model_blocks.sp` | 23.4 | 6.8 |
| `model_follower.sp` | 1.0 | 1.5 |
| `model_follower_law.sp` | 1.5 | 1.6 |
| `model_follower_check.sp` | 0.6 | 0.7 |
| `model_swing.sp` | 1.8 | 0.8 |
| `model_tran.sp` | 1.8 | 2.0 |
| Sample | 42.7 | 15.3 |

The follower and model decks changed by less than the run-to-run spread. Twenty
samples at ss_cold and twenty at ss_hot, both runs at once with `-j 3` on three shared
cores, took 979 s and 942 s before and 259 s and 260 s after (a mean of 136 s and 35 s
a sample). Every sample passed at both corners before and after, and `iip3_pred_dbm`
moved by at most +0.00008 dB (ss_cold) and +0.00002 dB (ss_hot) over the same samples.
The follower current of the two-tone deck equals that of the block deck in every
sample.

The `model` bench gave these figures before and after, at the corner's trim code. The
time to the model's two-tone, which is the extraction, fell from between 28 and 61 s to
between 10 and 16 s at the seven corners.

| Corner | iip3_model_dbm before | after | iip3_error_db before | after |
| --- | --- | --- | --- | --- |
| tt | 2.32137 | 2.32141 | 0.423482 | 0.423522 |
| ss_cold | -0.00915 | -0.00911 | 0.585030 | 0.585079 |
| ss_hot | -0.91559 | -0.91557 | 0.418345 | 0.418363 |
| ff_cold | 1.72692 | 1.72693 | 0.316591 | 0.316595 |
| ff_hot | 2.43161 | 2.43165 | 0.568926 | 0.568966 |
| ff_rchigh_cold | -1.08001 | -1.07990 | 0.387940 | 0.388049 |
| ff_rchigh_hot | -2.10100 | -2.10096 | 0.202450 | 0.202483 |

### The follower deck reads the buffer's transistors from the netlist

Once alolin_buffer is drawn, Magic's extraction splits Msf (24 fingers) and Msk (20
fingers) into one-finger devices named X0, X1, ..., each with its own mismatch draw,
and the hand-written references to Msf and Msk would void the run. The bench now reads
the first `.subckt alolin_buffer` of the sample's netlist (`$SIGNOFF_NETLIST`), which is
the one ngspice uses. The block deck writes the threshold shift of every kit transistor
in it, and the follower deck sets each of them. A buffer without transistors, a missing
buffer, or a buffer that holds another subcircuit fails the run. The tests cover an
extracted buffer of one-finger devices, the schematic's form, and these failures, and
one test runs ngspice to show that an extracted buffer given its drawn shifts carries
the same follower current. With today's schematic buffer the lines are the same as
before, and the figures at tt above include this change.

## Fifth revision: the two-tone's length

CI must finish in 90 minutes on a 2-core machine, and the two-tone transients took
about 46% of it. Every two-tone (the `iip3`, `ds` and `trim` benches and the
transistor run of the `model` bench) now stops at 70 ns instead of 120 ns and is
measured by a least-squares fit instead of an FFT. The runs below are `signoff sim` of
the sign-off configuration on three cores of a shared 8-core machine with other work
beside them, so a saving is given as the CPU time of two runs started together.

### The fit in place of the FFT

An FFT needs whole periods, and -30 dBm tones at 2.43 and 2.45 GHz repeat every 100 ns,
so every two-tone ran to 120 ns to keep 20 ns of settling. The two-tone measurement now
resamples the last 50 ns of the record (20 to 70 ns in the benches) onto a 10 ps grid
and fits a DC level, a linear drift, and a cosine and a sine at each of these
frequencies:

| Group | Frequencies |
|---|---|
| Tones | f1, f2 |
| Third-order intermodulation | 2f1-f2, 2f2-f1 |
| Difference products | f2-f1, 2(f2-f1), 3(f2-f1) |
| Harmonics and sums | 2f1, 2f2, f1+f2, 3f1, 3f2, 2f1+f2, f1+2f2 |
| Floor | (f1+f2)/2 |

No product of any order falls at (f1+f2)/2, so the amplitude fitted there is the floor,
as the empty FFT bin between the tones was. The rule is unchanged: each IM3 product must
stand 10 dB clear of the floor, or its side is refused (a bound in the `iip3` bench).
The floor frequency is fitted rather than left out because, over 50 ns, a component at
2.44 GHz is only half a beat from each tone and would otherwise leak into them.

The fit refuses a window shorter than one period of f2-f1 (50 ns), a window that starts
inside the first 20 ns, a record that does not cover its window, and a record with
non-finite values, time running backwards or steps too coarse for 3f2. The IM3 phasors
come from the same fit, with phases counted from the record's time zero, so two decks
compared by phase (the follower and its laws) agree whatever their lengths. Records
longer than 70 ns (the model's own 320 ns run, the follower's law deck, the review
runs) are fitted over their last 50 ns, and the longer run of a sample under the floor
still runs to 420 ns and is fitted over its last 200 ns.

### The fit against the FFT on the same waveforms

Before the benches were switched, the FFT over 20 to 120 ns and the fit over 20 to
70 ns were compared on the same 120 ns waveforms: the `iip3` bench at all seven corners
with the 20 mismatch samples at ss_cold and ss_hot, and the `ds` and transistor
two-tones at tt. The largest difference in worse-side IIP3 or in either side is listed
below. The fit over 20 to 120 ns read within 0.0004 dB of the FFT (worse side) on every
waveform, so the differences come from the shorter window, not from the estimator.

| Run | FFT, 20 to 120 ns (dBm) | Fit, 20 to 70 ns (dBm) | Largest difference (dB) | Where |
|---|---|---|---|---|
| `iip3` tt | +1.898 | +1.924 | +0.026 | high side |
| `iip3` ss_cold | -0.594 | -0.574 | +0.020 | high side |
| `iip3` ss_hot | -1.334 | -1.317 | +0.017 | high side |
| `iip3` ff_cold | +1.410 | +1.423 | -0.047 | low side (+1.982 against +1.936 dBm) |
| `iip3` ff_hot | +1.863 | +1.902 | +0.040 | high side |
| `iip3` ff_rchigh_cold | -1.468 | -1.453 | +0.015 | high side |
| `iip3` ff_rchigh_hot | -2.303 | -2.292 | +0.011 | high side |
| `iip3` ss_cold, 20 samples | worst -1.025 | worst -1.008 | +0.030 | sample 10, high side |
| `iip3` ss_hot, 20 samples | worst -1.728 | worst -1.711 | +0.021 | sample 18, high side |
| `ds` tt, table code | +1.898 | +1.924 | +0.026 | high side |
| `ds` tt, code 0 | -4.094 | -4.089 | +0.005 | high side |
| `model` tt, transistors | +1.898 | +1.924 | +0.026 | high side |

The largest difference is 0.047 dB, on the low side at ff_cold, inside the 0.05 dB that
the switch required. No waveform had a product under the floor with either estimator.

The follower's IM3 products in the `model` bench at tt (its own two-tone and the law
deck) moved by at most 0.001 dB and 0.01 degrees.

### Cuts measured

| Cut | CPU time of the tt two-tone | Effect | Kept |
|---|---|---|---|
| Stop at 70 ns with the fit over 20 to 70 ns | 137 s against 235 s at 120 ns (42% less) | at most 0.047 dB against the FFT | yes |
| `abstol` and `vntol` at their defaults, reltol kept at 1e-5 | 94 s against 104 s at 70 ns (9% less) | worse side -0.030 dB, low side -0.38 dB, floor 11 dB higher | no |
| Saving only v(rfout) | nothing to cut | the decks save only v(rfout), and the `iip3` deck also v(code) | already so |
| Trim codes in three parallel runs | no CPU saving | figures of one run | yes |

The option runs were the tt deck of the sign-off run, run by hand with the sign-off's
start-up file. Without that file (`ngbehavior=hsa` is missing) the same deck settles
11 mV higher at rfout and reads 0.035 dB away, so a hand run must use it.

### The trim bench in parallel runs

The `trim` bench splits its nine codes over three ngspice runs (`--runs 3`), each in its
own folder (`run1` to `run3`) with one thread. At tt the sweep took 9.1 minutes for 12.5
minutes of CPU time beside the other runs above, and code 11 read +1.9243 dBm, the
`iip3` bench's own figure at tt. The serial sweep was not rerun for comparison. Every
run of one mismatch sample reads the same header, seed and netlist, so ngspice draws the
same mismatch in each. The bench compares the operating point at the table code
(v(rfout) and i(vdd)) across its runs and fails if they differ by more than 1 ppm. A
hand check at tt with mismatch on gave identical operating points for runs of codes 6 to
8 and 12 to 14 of one seed, while the next seed moved i(vdd) by 6% and was refused. The
review's `trim_all` bench sweeps every code in one run per sample.

### Figures before and after

Before is the README's results table (the fourth revision, FFT over 20 to 120 ns), which
the sign-off's 120 ns waveforms reproduce. After is `signoff sim` with the 70 ns benches.

| Row | Corner | Before | After | Change |
|---|---|---|---|---|
| iip3 (dBm) | tt | 1.898 | 1.924 | +0.026 |
| iip3 (dBm) | ss_cold | -0.594 | -0.574 | +0.020 |
| iip3 (dBm) | ss_hot | -1.334 | -1.317 | +0.017 |
| iip3 (dBm) | ff_cold | 1.410 | 1.423 | +0.013 |
| iip3 (dBm) | ff_hot | 1.863 | 1.902 | +0.040 |
| iip3 (dBm) | ff_rchigh_cold | -1.468 | -1.453 | +0.015 |
| iip3 (dBm) | ff_rchigh_hot | -2.303 | -2.292 | +0.011 |
| iip3_mismatch (dBm) | ss_cold | -1.025 | -1.008 | +0.017 |
| iip3_mismatch (dBm) | ss_hot | -1.728 | -1.711 | +0.017 |
| iip3_mismatch_3sigma (dBm) | ss_cold | -1.822 | -1.810 | +0.013 |
| iip3_mismatch_3sigma (dBm) | ss_hot | -2.211 | -2.197 | +0.014 |
| iip3_over_code0 (dB) | tt | 5.992 | 6.014 | +0.022 |
| trim_deficit (dB) | tt | 0 | 0 | 0 |

Every figure moved by less than 0.05 dB. Every IIP3 figure rose, because the 20 to 70 ns
window reads the high side about 0.02 dB above the 100 ns window. The `trim` bench at tt
kept code 11 as its best code, at +1.92 dBm (+1.90 in the table under Trim codes
below), with code 12 at +1.78 (+1.76) and code 7 at -0.23 (-0.25). The `model` bench was
not rerun in this comparison. In its comparison run at tt the fit read the model's own
320 ns two-tone at +2.330 dBm (over 270 to 320 ns), which with the transistors at
+1.924 dBm gives 0.406 dB, against 0.4235 before. The CI runs of this revision (README)
read `model_iip3` 0.405 dB at tt, and 0.007 to 0.037 dB below the fourth revision's at
every corner, because the transistors' IIP3 rose while the model's moved by +0.002 to
+0.008 dB.

The `iip3` bench at every corner with its 40 samples took 23.7 minutes and 60 minutes of
CPU time after the switch, against 61.4 minutes and 127 minutes before. The before run
shared its three cores with the option runs and the `ds` and `model` runs, so this ratio
overstates the saving. The paired tt runs above give the fair figure, 42% of every
two-tone.

## Fifth revision: the two-tones' mode, the profile and the cells still to be drawn

### The kit's HSPICE mode also slowed every two-tone

The same `ngbehavior=hsa` that restarted the DC points costs time in a transient. The
two-tone decks (`iip3`, `ds`, `trim` and the model bench's transistor run) now drop it
once the netlist has been read, and a deck that reads its netlist again for another
code (`ds`, `trim`) sets it back before `reset`. Run side by side on two idle cores at
tt with `signoff sim` (extracted core), the 70 ns `iip3` bench took 88 s against 98 s and printed the same figures to the
last digit, and a 40 ns run of the deck gave the same waveform to the last bit (50 s
against 55 s, then 41 s against 50 s with the cores swapped). The mode must stay on
while the kit is read: a hand run of the deck without signoff's start-up file, which
reads the kit in ngspice's own mode, sits 11 mV higher at rfout and reads 0.035 dB off.

### KLU, measured again

With the mode dropped, `.options klu` gave the same waveform within 6e-11 V and ran
21 s against 27 s over 20 ns and 70 and 78 s against 79 and 82 s over 70 ns. The fourth
revision had measured no saving from it under the kit's mode. It is not used in this
revision, because two pairs of runs on a shared host do not separate an 8% saving from
the host's own spread; it is the next cut to time on an idle host.

### The profile

`make profile` (run by `make test` after the sign-off) reads the times of the files
that every run wrote into `build/signoff/alolin` and prints each bench's run-minutes
and share, and the time of each deck inside the command benches. The bench's own
progress lines give the same deck times. The split of this revision's CI runs is in
the README.

### Found while pricing the cells still to be drawn

The budgets of extracted devices in the README were set by hand calculation and short
runs at tt and ss_hot. Four faults of today's schematics will show once the cells are
drawn, and each is for the phase that draws the cell:

- The sink Msk (3 um fingers) mirrors Mbn (one 0.6 um finger) at 1:100 by width, and
  the kit's narrow-width terms put it at 113:1 at tt. Mbn moves into alolin_buffer as a
  3 um finger between dummies.
- Rb, Rba and Rc are written as `res_high_po` at W 0.35 um, which Magic draws and
  extracts as `res_high_po_0p35`, so LVS would fail until the schematics use that
  device.
- Cc (48 um square) is clamped to 30 um by the MIM generator, so it is drawn as three
  units of about 27.7 um.
- The 2 um resistors (R0 to R8, Rsh) are widened to 2.85 um unless the generator's
  minimum width is lowered.

## Trim codes

The codes in `spice/trim.spice` were picked on the fourth revision's extracted core
from two-tone IIP3 at rfout for every code at 27 C and 1.8 V with each process's
transistor, resistor and capacitor models (`review/alolin_review.toml`, bench
`trim_all`, as `make review-trim` runs it). The sign-off `trim` bench sweeps the codes
within four of the table's.

| Process | Best code | IIP3 at the best code | Next best | Code 0 | Four codes below | Four codes above |
|---|---|---|---|---|---|---|
| tt | 11 | +1.90 dBm | 12, +1.76 dBm | -4.09 dBm | -0.25 dBm (code 7) | +0.57 dBm (code 15) |
| ss | 11 | +0.74 dBm | 12, +0.71 dBm | -4.00 dBm | -1.08 dBm (code 7) | -0.20 dBm (code 15) |
| ff | 12 | +1.96 dBm | 13, +1.85 dBm | -4.40 dBm | +0.31 dBm (code 8) | +1.30 dBm (code 15, three above) |

The curve rises from code 0 to the best code by 6.0 dB at tt, 4.7 dB at ss and 6.4 dB
at ff, and falls faster below the best code than above it, because M3's term grows about 25% a code
while the residual above the optimum is set by the follower's own IM3. The plan's fall
of 2 dB four codes either side is met below the best code at tt (2.15 dB) and missed on
the upper side (1.33 dB at tt, 0.93 dB at ss) and below at ss and ff (1.81 and 1.65
dB). The cascode bias brought ff's curve up to the others' (+1.96 dBm, where the third
revision's ff stopped at -0.31 dBm), because M1's current no longer rises with the
supply at the fast corners. At ss and ff the best two codes lie within 0.03 and 0.11
dB, so a shift of the netlist can move the best code by one; the trim row allows
0.2 dB for that.

## What the curves show

These are the records behind the fourth revision's figures, each named by its run and
taken on the extracted core.

- IIP3 against code (`trim_all`, table in the design-review table): the code moves
  IIP3 from code 0 to the best code by 6.0 dB at tt, 4.7 dB at ss and 6.4 dB at ff,
  so the trim does its job, with the least range at the slow process. Below the best code the curve falls about 0.5 dB a code, above it about 0.3 dB.
- Stage split (`make review-r7`, tt, code 11): input-referred IIP3 is +5.41 dBm at the
  tank node d and +1.90 dBm at rfout, so the follower costs 3.5 dB and limits the
  cancelled core; at code 0 it costs 0.5 dB. The flat upper side of the code curve is
  the follower's IM3 left over once the core has cancelled.
- Supply (`make review-supply`): with vcas, IIP3 at the held code moves by under
  0.5 dB from 1.62 to 1.98 V at tt and ff, and by 1.3 dB at ss, where the third
  revision moved 4 dB at tt.
- Currents (`bias_spread` at the locked corners, `make review-op`): M1 within -9.5% to
  +6.8% of tt, M3 73 to 214 uA at the table's code over the locked corners, and the
  follower 1.57 to 1.87 mA.
- Mismatch (`make review-mismatch`, 100 samples at ss_hot): IIP3 from -1.98 to
  -0.55 dBm with sigma 0.29 dB, where the third revision spread 2.88 dB with a long
  upper tail. The two-tone gain's sigma fell from 0.75 to 0.18 dB with Mb1's eight
  fingers, and the lowest samples are those with the most gain (correlation -0.78),
  because more gain ahead of the follower raises its share of the IM3.
- Model against transistors (`make review-yield`, 20 samples a slow corner): the model
  reads 0.42 to 0.64 dB high on average with 0.08 to 0.17 dB of scatter and a slope of
  1.27 to 1.33, so it ranks the samples as the transistors do.

## Operating points

The operating points were read with `make review-op` (an `op` run of `alolin_lna` on
the schematic netlists under the sign-off's settings, because device probes need
them) at the table's code (11 at tt and ss, 12 at ff) and the locked corners. Every device that carries signal
or bias current is saturated; the ladder switches sit in triode with under 2 mV
across them, as they should.

| Corner | M1 Vds / Vdsat (V), gm/Id, current | M2 Vds / Vdsat (V) | M3 current, gm/Id | Mb1 current | Mp4 Vsd / Vsdsat (V) | Msk Vds / Vdsat (V) | x, vcas (V) |
|---|---|---|---|---|---|---|---|
| tt | 0.43 / 0.13, 8.8, 1.96 mA | 1.35 / 0.08 | 127 uA, 21.8 | 297 uA | 0.53 / 0.17 | 0.89 / 0.37 | 0.44, 1.27 |
| ss_cold | 0.45 / 0.12, 9.2, 1.96 mA | 1.15 / 0.07 | 73 uA, 25.9 | 288 uA | 0.26 / 0.16 | 0.66 / 0.34 | 0.46, 1.36 |
| ss_hot | 0.46 / 0.17, 7.2, 2.12 mA | 1.13 / 0.11 | 130 uA, 18.7 | 295 uA | 0.28 / 0.19 | 0.70 / 0.45 | 0.48, 1.34 |
| ff_cold | 0.38 / 0.10, 10.7, 1.73 mA | 1.58 / 0.06 | 146 uA, 25.0 | 298 uA | 0.81 / 0.16 | 1.13 / 0.30 | 0.39, 1.17 |
| ff_hot | 0.38 / 0.15, 8.8, 1.91 mA | 1.57 / 0.08 | 214 uA, 18.0 | 303 uA | 0.83 / 0.19 | 1.14 / 0.41 | 0.40, 1.15 |

M3 stays in weak inversion (gm/Id 18 to 26) at every corner. The least margins are
Mp4, the feed of the cascode stack, with 0.09 V at ss_hot and 0.11 V at ss_cold, and
the sink Msk with 0.25 V at ss_hot. M2 keeps more than 1 V over its Vdsat at every
corner, which leaves room for the tank swing at d. The replica carries 18 to 20 uA and
the follower 1.57 to 1.87 mA.

## Sixth revision: power-down

The pin `en` (high for on) reaches alolin_bias and alolin_ladder, and each cell
restores it with its own pair of minimum inverters (enb and enr). With en low the bias
opens the diode connection of Mref (Msw), so iref draws nothing and the pin floats up
to the reference's compliance, and it holds the NMOS mirror gates at vss (Mng) and the
PMOS mirror gates at vdd (Mpu). Four minimum switches pull vbm_o, vbn, vrep and vcas
to vss. In the ladder, en enters the code-0 gate, which becomes an AND-OR-invert (Mzen
in series with the bit pull-downs, Mzp across the series PMOS), so z rises and Mpd
pulls vba_o to vss. XMbn is left as it was for the move of the sink's diode into the
buffer. For the first microsecond after en rises, the ladder's wake signal shorts Rb
and Rba in alolin_network (see the wake window below). The rows read as below on the
sign-off's netlist (alolin_rfcore extracted, the other cells from their schematics),
from `signoff sim signoff/alolin.toml power_down wake_up --samples 0` with the wake
window, the repaired follower and the tank above the band in place.

| Corner | power_down (uA) | wake_up (us) | rfout at rest (V) |
|---|---|---|---|
| tt | 0.0030 | 0.67 | 1.50 |
| ss_cold | 0.0003 | 1.17 | 1.21 |
| ss_hot | 0.0082 | 0.87 | 1.38 |
| ff_cold | 0.0028 | 0.85 | 1.64 |
| ff_hot | 0.44 | 0.82 | 1.78 |
| ff_rchigh_cold | 0.0028 | 0.58 | 1.64 |
| ff_rchigh_hot | 0.22 | 0.73 | 1.44 |

The power-down current is the whole supply current from the operating point, switches
included. It was not split by device.

### The ideal reference drove the open iref pin to 25 V

The first wake-up deck switched on the fixture's ideal 10 uA source together with en.
While en was still below the inverters' threshold, Msw was open and the source charged
the pin's few femtofarads to 25 V. The wake-up deck now feeds iref from a source with a
compliance to vdd, as a mirror's output has. With en low, the pin draws nothing and
rises to wherever the integrator's reference stops.

### Wake-up took more than 2 us at tt

With the switches alone, ga was still 3.5 mV above its settled value at 2 us at tt,
and vcas 3.2 mV below. Two delays added up. The PMOS mirror gates (about 9 pF of
gate) were pulled down from vdd by Mn1's 10 uA, so no mirror conducted for about
330 ns. Then g rose through Rb and pushed ga up through Cc, and the difference
g - ga had to charge through Rb and Rba to its settled 0.28 V, with a time constant of
about 330 ns. That slow mode is what B4 of the design review predicted.

Two changes brought every corner within 2 us (tt 1.55 us):

- Mn1 and Mp0 are doubled, as separate units (Mn1a, Mn1b, Mp0a, Mp0b), so that 20 uA
  pulls the mirror gates down. This costs 10 uA of supply (7.518 against 7.500 mW at
  tt) and moves no mirror ratio. One 64 um Mp0 fed by a 16 um Mn1 was tried first. It
  changed the supply to 8.56 mW and the follower to 1.91 mA, because the wider PMOS
  falls in another model bin.
- The ladder holds vba_o at vss after en rises (Rd and Cd before the second en
  inverter), for 0.35 us at tt and up to 0.48 us at ff_rchigh_cold. Meanwhile Cc
  charges through Rba towards the settled g - ga, so that ga starts near its own value
  when vba is released. In runs with a separate en for the ladder, released 0.3 us
  after en, tt woke in 1.89 us, and released 0.4 us after en in 1.19 us. The wake
  window below replaced this hold.

### The hold has no margin at the corners

The best hold is not the same at every corner, and the wake-up time changes steeply
with it. Rd of 290 um gave 0.99 us at tt and 0.86 us at ss_hot, but ga was 3.2 mV low
at 2 us at ff_rchigh_cold. 250 um gave 1.25 us there but 1.75 us at tt. At 270 um, the
length then in the schematic, every corner passed, with ss_hot at 1.84 us and ff_rchigh_cold
at 1.94 us. The hold follows Rd's resistance, while the best hold follows the
process and the temperature more than the resistors, so a delay of res_high_po cannot
track it. A delay set by a transistor's current would follow the process, but a
square-law estimate spreads it about threefold over the corners, and it was not tried.
Over four mismatch samples (`signoff sim signoff/alolin.toml wake_up --corner
ff_rchigh_cold,ss_hot --samples 4`), ff_rchigh_cold woke in 1.89 and 1.94 us in two
and left ga 2.3 and 2.8 mV low at 2 us in the other two, and ss_hot woke in 1.19 to
1.90 us.

The slow mode's time constant is about (Rb + Rba) Cc, so a smaller Cc or smaller Rb
and Rba would shorten it only at a cost in noise and in the coupling of g to ga. The
fix went into alolin_network instead, as switches that carry Cc's charge past both
resistors while the bias starts.

### The wake window

The hold was replaced by switches across the two bias resistors. The ladder makes
`wake`, high from en rising until the Rd and Cd delay ends (about 1 us, Rd now 600 um),
and its complement `wakeb`; both are new ports of alolin_ladder and alolin_network.
While wake is high, Mwk (NMOS, 2 um) shorts Rba, so ga follows vba, and a transmission
gate (Mwb, NMOS 2 um, with Mwbp, a low-threshold PMOS of 8 um at L = 0.35 um) shorts
Rb, so g follows vbm. Cc then charges from both feeds, not through Rb and Rba. vba is
no longer held; the code-0 gate takes en without the delay.

The first try had an NMOS switch across Rb. At ss_cold and 1.62 V it barely conducted
with vbm near 0.97 V, so g lagged vbm by 70 mV at 0.5 us and the wake-up took 1.85 us
there (tt 0.68 us). A normal-threshold PMOS beside it did not help, because its
overdrive at ss_cold is also near zero; the low-threshold PMOS brought ss_cold to
1.00 us. With the window in place, and before the follower's repair and the new tank, the wake-up read 0.45 to 1.00 us over the corners,
and over four mismatch samples 1.07 to 1.20 us at ss_cold and 0.55 to 0.59 us at
ff_rchigh_cold (`signoff sim signoff/alolin.toml wake_up --corner ss_cold --samples
4`, and the same at ff_rchigh_cold). The tone is within 0.02 dB of its settled
amplitude at 2 us at every corner.

With the repaired follower and the tank above the band (the table above) it reads
0.58 to 1.17 us, and 1.01 to 1.27 us over four mismatch samples at ss_cold. At ff_cold
and ff_hot ga is released about 2 mV off and settles by 0.85 us, which sets the figure
there.

The switches' off capacitance (about 10 fF on g and 2 fF on ga) costs 0.013 dB of NF,
0.03 dB of gain and moves S11 by 0.05 dB at tt (3.619 dB, 17.447 dB, -11.47 dB). The
off-current at ff_hot rose from 0.37 to 0.44 uA. The window's length is not critical:
it only has to outlast the settling of vbm and vba, about 0.45 us at ss_cold, and the
charge that the switches inject at release leaves ga within 2 mV at every corner.

### vcas settles last

Ccas (3.6 pF) is charged by Mp4's 10 uA and then settles through Rc with about
240 ns. vcas is within 2 mV after 1.5 to 1.9 us at tt, ff_cold and ff_hot, and at the
other four corners it is still 4.6 to 6.3 mV low at 2 us. The tone at rfout is within
0.015 dB of its settled amplitude at 2 us at every corner, so the gain does not see
it. vcas is not judged by the row.

### Steps of the wake-up deck

ngspice has no maximum step per interval. A pulse source and a repeated PWL source,
each meant to force 5 ps steps only while the tone is on, did not work: the pulse's
corners were not all taken as breakpoints, and the PWL's were, but ngspice then took
steps of about 1 ps after each. The deck sets `reltol=1e-4` instead. The coarse part
then takes 5 ns steps and the 70 ns of tone steps of at most 31 ps, which the fit of
the tone alone accepts (its limit is 51 ps at 2.44 GHz). The deck costs 51 s on an idle
core at tt, of which about 10 s are the settled reference run.

### Device counts

The power-down adds 13 devices to alolin_bias (two inverters, Msw, Mng, Mpu, four
pull-downs and the second units of Mn1 and Mp0) against a budget of 8 to 10, and 8 to
alolin_ladder (two inverters, Mzen, Mzp, Rd and Cd) against 4 to 6. The wake window
adds 8 more to the ladder (a third inverter of en, the NOR that makes wake, and wake's
inverter) and 3 to alolin_network (Mwk, Mwb, Mwbp). The mismatch
draws of every device after the first new one in the netlist's order move, so the
sampled rows read new samples.

## Sixth revision: large signal and the drain tank

### The large-signal benches

`benches/p1db.sp` drives one tone at 2.44 GHz for 40 ns and `benches/desense.sp` a -60
dBm tone at 2.44 GHz with blockers at 2.35 and 2.55 GHz for 70 ns. Both posts
(`meas/large.py`) fit the source EMF and rfout with the two-tone post's least squares
after 20 ns of settling, and take the small-signal gain from an AC run in the same deck.
At tt the transient reads 0.013 dB more gain than the AC run at small signal (`p1db` at
-40 dBm, `desense` with -100 dBm blockers), so compression and desensitisation read
that much low. A fit over 10 to 40 ns moved the compression at -10 dBm by 0.002 dB.

The desensitisation fit must part the weak tone from the cross-modulation product at
2.46 GHz, which needs 50 ns, and it cannot part it from spurs 10 MHz away. The record
therefore prints the fit's residual at 2.45 GHz. It stays at -40 to -45 dB against the
weak tone with -20 dBm blockers, but rises to -25 dB at -15 dBm and -13 dB at -10 dBm.
Runs of 220 ns at ss_hot show what that costs:

| Blockers | 70 ns bench | Fit over 20 to 220 ns | Fits over each 50 ns from 20 ns on |
|---|---|---|---|
| -15 dBm | 2.24 dB | 2.28 dB | 2.05 to 2.24 dB |
| -10 dBm | 6.41 dB | 5.92 dB | 6.35 to 6.47 dB |

### The present design

The large-signal record on the present tank (`review/large.md`, tt and ss_hot) and the
two benches at every corner gave:

| Corner | Gain (dB) | Compression at -10 dBm (dB) | Second harmonic at -10 dBm (dBc) | Desensitisation, -20 dBm blockers (dB) |
|---|---|---|---|---|
| tt | 17.48 | 0.57 | -18.6 | 0.08 |
| ss_cold | 19.36 | 1.96 | -16.2 | 0.44 |
| ss_hot | 18.61 | 1.90 | -16.5 | 0.45 |
| ff_cold | 16.11 | 0.02 | -24.0 | -0.03 |
| ff_hot | 15.40 | 0.37 | -24.4 | 0.14 |
| ff_rchigh_cold | 20.37 | 2.35 | -15.0 | 0.34 |
| ff_rchigh_hot | 19.32 | 2.62 | -16.0 | 0.63 |

Desensitisation by two -20 dBm blockers is met at every corner. Compression at -10 dBm
misses 1 dB at the four corners with more than 18.5 dB of gain. At -10 dBm these
corners deliver 0.68 to 0.80 V peak at rfout whether their supply is 1.62 or 1.98 V, so
the miss follows the gain more than the supply. The third revision's figures (R31) compare as follows.

| Figure | Third revision | This record |
|---|---|---|
| P1dB at tt, ss_hot | -9.1, -10.9 dBm | -9.3, -11.9 dBm |
| IIP3 at ss_hot, -30, -20 and -14 dBm per tone | 0.0, -1.2, -5.5 dBm | -1.32, -3.60, -5.18 dBm |
| Desensitisation by -20, -15 and -10 dBm blockers | 0.00 to 0.27, 1.35 to 1.80, 4.8 to 5.4 dB | 0.08 to 0.45, 1.69 to 2.24, 4.69 to 6.41 dB |

### Centring the tank costs the noise figure at ss_hot

The aim was to centre the drain tank on the band and set the gain near 16 to 17 dB at
every corner by loading it, so that P1dB reaches -10 dBm. The tank's peak moves with
the MIM corner: with Ct at 22 um it is at 2.65 GHz at tt, 2.52 GHz at ss and 2.79 GHz
at ff. The candidates were run with `ac`, `noise` and `sp` (alolin_rfcore extracted,
capacitance only) on a copy of the worktree.

| Ct side, Rsh W x L (um) | Gain at tt, least, greatest (dB) | Worst flatness (dB) | NF at ss_hot (dB) | Worst S11 (dB) |
|---|---|---|---|---|
| 22, 2 x 3 (present) | 17.48, 15.40, 20.37 | 1.32 | 4.42 | -11.13 |
| 24.3, 2 x 3 (centred at tt) | 19.50, -, - | - | 4.60 | - |
| 24.3, 2 x 1 (centred, loaded) | 17.14, 15.90, 17.97 | 0.90 | 4.80 | -11.68 |
| 23, 2 x 3 (centred at ss) | 18.75, 16.62, 20.86 | 1.25 | 4.46 | - |
| 20, 2 x 8 (above the band, light load) | 15.38, 13.70, 18.32 | 1.61 | 4.41 | -10.96 |

Centred and loaded, the tank met the gain and flatness aims and compressed by 1.00 dB
at ss_cold and 1.05 dB at ff_rchigh_cold at -10 dBm, against 1.96 and 2.35 dB today.
It raised NF at ss_hot to 4.80 dB on the capacitance extraction, and `make review-rc`
on a copy with that tank read 5.33 dB at ss_hot with the core's resistance extracted
(4.26 dB at tt), over the 5 dB limit. Lg of 6.5, 7.0
and 8.0 nH left NF at ss_hot at 4.79, 4.78 and 4.91 dB. Centring alone, without the
load, already costs 0.18 dB, and the noise figure at ss_hot is least with the tank
above the band, even where its gain at 2.44 GHz is lower (4.41 dB at 16.5 dB of gain).
These runs do not separate the cause.

The tank is therefore kept as it is. P1dB is stated per corner, and the high-gain
corners are left to the follower's repair and the low-gain mode.

A tank above the band with a light load (Ct 20 um, Rsh 2 x 8 um) was run further on the
copy, at the table's codes:

| Corner | Gain (dB) | Flatness (dB) | NF (dB) | Compression at -10 dBm (dB) | Desensitisation, -20 dBm blockers (dB) |
|---|---|---|---|---|---|
| tt | 15.38 | 1.27 | 3.64 | -0.01 | -0.02 |
| ss_cold | 17.37 | 1.58 | 3.14 | 0.69 | 0.17 |
| ss_hot | 16.49 | 1.61 | 4.41 | 0.70 | 0.20 |
| ff_cold | 14.46 | 1.01 | 3.00 | -0.18 | -0.09 |
| ff_hot | 13.70 | 1.01 | 4.27 | 0.21 | 0.09 |
| ff_rchigh_cold | 18.32 | 1.50 | 2.73 | 0.86 | 0.08 |
| ff_rchigh_hot | 17.29 | 1.52 | 3.94 | 1.18 | 0.32 |

IIP3 at -30 dBm per tone read 3.37, 1.89 and 0.06 dBm at tt, ss_hot and ff_rchigh_hot,
against 1.92, -1.32 and -2.29 dBm today, and the trim bench at tt kept code 11 as the
best (deficit 0 dB, 3.37 dBm). This tank meets the compression aim at every corner but
ff_rchigh_hot and raises IIP3 by 1.4 to 3.2 dB with NF at ss_hot unchanged. It costs
flatness (up to 1.6 dB), 1.7 dB of gain at ff_hot, and a gain that follows the MIM
corner and the coil's value more steeply, because 2.44 GHz then sits on the tank's
lower skirt. It was not taken, because it moves the tank away from the band where the
design review asked for it to be centred, and that choice belongs with the buffer's
repair. With the core's resistance extracted (`make review-rc` on the copy) it read NF
4.91 dB at ss_hot and 4.09 dB at tt, against 4.94 and 4.06 dB today, and a gain of
14.76 dB at tt, under the 15 dB that the plan gives for tt. The trim at ss and ff, the
mismatch rows and a large-signal record were not run on it.

### The tank above the band, taken with the repaired follower

The tank above the band was taken together with the lagged sink (next section), because
together they meet the large-signal aims at every corner and keep NF at ss_hot where
the present tank with the new follower could not (4.56 dB on the capacitance
extraction, against 4.47 dB with the tank above the band). The runs below are
`signoff sim` of the sign-off configuration with alolin_rfcore and alolin_buffer
extracted, the wake window in place, at the table's codes.

| Corner | Gain (dB) | Flatness (dB) | Peak (GHz) | NF (dB) | Compression at -10 dBm (dB) | Desensitisation, -20 dBm blockers (dB) |
|---|---|---|---|---|---|---|
| tt | 15.15 | 1.23 | 2.80 | 3.67 | -0.14 | -0.01 |
| ss_cold | 16.98 | 1.41 | 2.68 | 3.20 | 0.11 | 0.10 |
| ss_hot | 16.18 | 1.45 | 2.68 | 4.47 | 0.25 | 0.10 |
| ff_cold | 14.28 | 1.02 | 2.80 | 3.01 | -0.24 | -0.06 |
| ff_hot | 13.52 | 1.03 | 2.80 | 4.26 | 0.17 | 0.10 |
| ff_rchigh_cold | 17.98 | 1.35 | 2.69 | 2.76 | -0.02 | 0.05 |
| ff_rchigh_hot | 16.92 | 1.36 | 2.68 | 3.97 | 0.36 | 0.17 |

IIP3 at -30 dBm per tone reads 5.93, 3.61, 4.78 and 2.01 dBm at tt, ss_cold, ss_hot
and ff_rchigh_hot, and the trim bench keeps codes 11 and 11 at tt and ss. The design
review's aim of a centred tank is therefore not met: three centred candidates (centred
at tt, centred at ss, centred and loaded) and three input coils were run, and each cost
NF at ss_hot, the loaded one past 5 dB with the core's resistance extracted. Loading
a tank to lower its gain adds the shunt resistor's noise, while detuning lowers the
gain without it. The gain at 2.44 GHz now sits on the tank's lower skirt, so it
follows the MIM corner (13.5 to 18.0 dB) and tilts by up to 1.45 dB across the band.
With the core's resistance extracted (`make review-rc`, the buffer's extraction with
capacitance only) NF reads 4.12 dB at tt and 4.97 dB at ss_hot, and the gain 14.54 dB
at tt, so the noise figure keeps 0.03 dB to the 5 dB bar at ss_hot.

The first `make review-large` after the change stopped with an error: at tt the
single tone compressed by only 0.65 dB at -6 dBm, the top of its sweep, so P1dB could
not be bracketed. The sweep now runs up to -2 dBm.

### The .s2p files' band

The sp bench's logarithmic sweep had two points in the band (2.427 and 2.455 GHz), so
the .s2p file at tt read its worst S11 at -12.02 dB where the row reads -11.42 dB at
2.40 GHz. The bench now adds a sweep of the band in 5 MHz steps with both edges, and
`doc/curves.py` writes those points in place of the wide sweep's points in the band and
refuses a band sweep that lacks an edge or steps more than 5 MHz. The .s2p file at tt
now reads -11.42 dB at 2.40 GHz.

## Sixth revision: the follower for large signals, and the drawn buffer

### Why the follower compressed

The follower's source current is its sink's current plus the load's, C dv/dt. With a
fixed sink the follower cuts off once the load must be discharged faster than the sink
current allows, about 0.65 V peak into 160 fF at 1.6 mA. The ad hoc single-tone sweep
(2.44 GHz, -30 to -7 dBm, 30 ns a level, the gain read by a least-squares fit over 12 to
30 ns) shows it directly in the present buffer at tt: the follower's current swings
from 1.57 to 1.97 mA at -30 dBm, reaches zero at -9 dBm, and the gain to rfout has
dropped by 1 dB at -8.8 dBm. The same run records the gain to d beside it, which splits
the compression between the stages: at ss_hot the gain to d stays within 0.1 dB of its
small-signal value up to -9 dBm, while the gain to rfout has lost 1 dB at -11.4 dBm.

Feeding the sink's gate from the tank in phase, or in antiphase, does not help: the
load's current leads rfout by 90 degrees, so an in-phase term adds to it in quadrature
and the follower still cuts off at the steepest falling edge. The sink must pull hardest
while rfout falls, which is a drive that lags the tank's swing by about 90 degrees.

### Candidates compared

Every candidate was run with the extracted core, the other cells from their schematics,
a real 50 ohm source and the fixture's 150 fF, on the ad hoc decks (P1dB sweep, and
two -20 dBm blockers at 2.35 and 2.55 GHz with a -60 dBm tone at 2.44 GHz, read by an
FFT over 20 to 120 ns against the tone alone). The standing current is the follower's
current at vddb from an operating point.

| Candidate | Standing current, tt / ss_cold / ff_hot (mA) | Gain at tt (dB) | P1dB at tt (dBm) | NF at ss_hot (dB) | Verdict |
| --- | --- | --- | --- | --- | --- |
| Present: fixed sink, 20 x 3 um at L 1 | 1.72 / 1.87 / 1.57 | 17.39 | -8.8 | 4.42 | the reference |
| PMOS follower in push-pull, AC-coupled from the tank, biased by a PMOS diode on rfout, no NMOS sink | 1.01 / 0.06 / 2.71 | not run | not run | not run | dropped on its operating point |
| The same with pfet_01v8_lvt at L 0.35 | 1.87 / 0.68 / 2.44 | not run | not run | not run | dropped on its operating point |
| Hybrid: NMOS sink of 12 fingers beside the PMOS push-pull | 1.54 / 1.14 / 2.46 | 18.11 | -8.0 | not run | 0.8 dB of P1dB for a 1.1 to 2.5 mA spread |
| Sink gate driven through Cs and a lagging Rs, sink at L 1 (Cs 15 um, Rs 0.85 kohm) | 1.72 at tt | 16.29 | above -7 (0.55 dB at -7) | 4.57 | works, costs gain and NF |
| The same with the sink at L 0.5, its diode moved in (Cs 10 um, Rs 1.93 kohm) | 1.51 / 1.46 / 1.55 | 16.63 | above -7 (0.69 dB at -7) | 4.51 | chosen |

The gains are those of the P1dB sweep at -30 dBm. The hybrid's P1dB and every lagging
candidate's figures come from the same deck as the present buffer's.

The push-pull candidates fail on headroom. rfout rests at 0.68 to 0.82 V at ss_cold,
so the PMOS diode that sets the push-pull device's current has its own sink in triode
there, and the PMOS pair's drain voltages differ by 0.5 V at L 0.15, so the standing
current spread over 0.06 to 2.71 mA. The hybrid keeps an NMOS sink for the standing
current, but its PMOS still sees the same spread, and the follower still cuts off at
-9 dBm because the PMOS helps only after the follower has already stopped.

### The chosen follower

Msk's gate (node k) is fed from the buffer's input through Cs (10 um MIM, about 0.2 pF)
and Rs (res_high_po_0p69, 1.5 um, 1.25 kohm). Rs and the sink's gate capacitance make a
low-pass whose corner lies well below 2.44 GHz, so the sink's drive lags the tank's
swing by about 65 degrees and the sink takes over part of the load's current while
rfout falls. The sink is biased from the diode Mbn through Rb (res_high_po_0p35, 20 um,
23 kohm), far above Rs, so that the diode's node does not shunt the drive. The sink is
20 fingers of 1.5 um at L 0.5: at L 1 its gate capacitance made the lagging network load
the tank enough to cost 1.1 dB of gain and 0.16 dB of NF at ss_hot, and at L 0.5 the
same drive needs a quarter of the gate area. Cbyp is gone, because Rb already isolates
the sink's gate from the diode.

The candidates were compared with Rs at 1.93 kohm on the schematic buffer. Drawn and
extracted, the buffer puts about 40 fF more on rfout (25 fF of it to vdd, between the
follower's interleaved source and drain stripes) and 18 fF on k, and P1dB at ss_hot fell
to -10.2 dBm. A shorter Rs gives the sink more drive at a little more tank loading. The
sweep below is the P1dB deck and the noise bench at ss_hot with the buffer extracted.

| Rs | P1dB at ss_hot (dBm) | Gain at ss_hot, -30 dBm (dB) | NF at ss_hot (dB) |
| --- | --- | --- | --- |
| present buffer, for reference | -11.4 | 18.52 | 4.42 |
| 3 um, 1.93 kohm | -10.2 | 17.83 | 4.52 |
| 1.5 um, 1.25 kohm (drawn) | -9.5 | 17.46 | 4.56 |
| 1 um, 1.02 kohm | -9.3 | 17.27 | 4.58 |

Most of the gain in P1dB from a shorter Rs is its lower gain. In every case the follower
still cuts off near -11 dBm at ss_hot, where the sink's drive cancels a little under
half of the load's current: at -30 dBm the follower's current swings by 0.30 mA peak to
peak, against 0.50 mA in the present buffer.

No port is added. With en low alolin_bias pulls vbn to vss, Rb pulls k to vss with it,
and the sink and the follower carry nothing. An operating point of the extracted buffer
alone, with its input at vdd and vbn at vss, draws 0.11 nA at tt and 0.30 nA at ff_hot,
and rfout rises to 1.50 and 1.78 V.

### The sink's diode

Mbn moved from alolin_bias into alolin_buffer, so vbn now carries Mp2's current and the
port keeps its name. The diode is one finger of the sink's own size (1.5 um at L 0.5),
so the mirror ratio is the finger count, 20:1, and Mp2 was re-centred from 25 um (about
15 uA) to 128 um in two fingers (about 76 uA at tt). The diode takes about 60 uA more
from vdd than before, while the follower's current at vddb fell. Mp2's width was set so
that the follower's current stays at or below the present buffer's at every corner,
where ff_hot is the tightest (1.57 mA).

| Corner | Follower current before (mA) | after, schematic buffer (mA) | Msk Vds / Vdsat after (V) | rfout (V) |
| --- | --- | --- | --- | --- |
| tt | 1.72 | 1.51 | 0.90 / 0.34 | 0.91 |
| ss_cold | 1.87 | 1.46 | 0.67 / 0.29 | 0.69 |
| ss_hot | 1.76 | 1.48 | 0.70 / 0.41 | 0.72 |
| ff_hot | 1.57 | 1.55 | 1.13 / 0.39 | 1.15 |

These are operating points with the extracted core and the other cells from their
schematics. The sink keeps 0.29 V over its Vdsat at ss_hot, against 0.25 V before.

### Drawing

`layout/alolin_buffer.tcl` draws the cell with the kit's generators and the core's
helpers, 39 by 18 um. The follower sits above the sink, and rfout is a met3 band between
them that both devices' straps reach by legs. vdd runs along the top edge on met3 and
vss along the bottom on met1 and met3, where every guard ring ends. Mbn lies right of
the sink, and Cs, Rs and Rb lie to the left, with Rb turned to run under the sink from
its gate bar to the diode.

| Port | Layer | Where |
| --- | --- | --- |
| in | met2 | the follower's gate bar at its left |
| out | met3 | the band between the follower and the sink |
| vbn | met4 | over the diode's drain |
| vdd | met3 | the top edge |
| vss | met1 | the bottom rail |

The script prints each gate's resistance from the drawn geometry:

    alolin_buffer: gate resistance Msf 7.49 ohm (fingers 5.58, contacts 1.68, straps 0.23)
    alolin_buffer: gate resistance Msk 2.92 ohm (fingers 0.60, contacts 2.02, straps 0.30)

Msf's 7.5 ohm is in series with a gate whose capacitance is mostly bootstrapped by its
source, at the tank node, where the impedance is several hundred ohms. Msk's 2.9 ohm is
in series with Rs. Neither is in any row, because the kit's models carry no gate
resistance and the sign-off extracts capacitance only.

The extraction holds 49 transistors and three passives, against the budget of 50
devices: 24 follower fingers, 20 sink fingers, the diode and its four dummies. The
dummy beside the diode's drain joins vbn to vss, so it is not a shorted dummy and the
schematic holds it as Mbd. The generator puts a gate contact at both ends of every
finger at L 0.5, 0.05 um from the source and drain stripes, so the diode's fingers
are drawn without the generator's contacts: the diode's gate is contacted at the top
and joined there to its drain, and the dummies' gates at the bottom, joined to the
outer source stripes.

### Diffusion context of the diode

The diode is the middle finger of a five-finger diffusion, so its SA and SB are both
1.87 um. The sink's fingers run from 0.29 um to 15.3 um to the edge of their
diffusion. Weighted as BSIM4 weights them, 1/(SA + L/2) + 1/(SB + L/2), the diode reads
0.94 per um and the sink's fingers 0.54 per um on average (0.25 to 1.92), so the diode
sees more of the diffusion-edge stress than the sink does on average. The stress terms
act only with drawn SA and SB, which no row passes, and no recorded run with them was
made for the buffer. If that run shows the ratio off by more than a few percent, the
diode wants three or four dummies each side, or the sink two at each end.

### Failures on the way

- **The push-pull follower starved at ss_cold.** The PMOS diode on rfout needs rfout
  above a PMOS Vgs plus its sink's Vdsat, and rfout rests at 0.69 V at ss_cold. Its
  sink went into triode and the push-pull current fell to 0.06 mA, while the unequal
  drain voltages of the L 0.15 PMOS pair raised it to 2.7 mA at ff_hot. The lagging
  sink drive replaced it.
- **The sink at L 1 loaded the tank.** Its 60 um2 of gate behind Rs cost 1.1 dB of gain
  at tt and 0.16 dB of NF at ss_hot. At L 0.5 with 1.5 um fingers the cost fell to
  about 0.5 dB and 0.10 dB. A shorter sink (L 0.35, Rs 4.5 um) gave the same NF, so the
  rest is the network's own loading.
- **Generator contacts against the stripes.** At L 0.5 the generator contacts every
  finger at both ends with 0.46 um of met1, which leaves 0.05 um to a stripe carried out
  to the gate row. The diode's fingers are placed without the generator's contacts and
  contacted by the script, one end each.
- **The first finger's contact side follows the finger count.** The core's helper took
  the first finger's contact as below; with an odd count the generator puts it above.
  The helper now reads the count.
- **The capacitor's met4 is not all top plate.** A probe of all of Cs's met4 took in the
  generator's met4 strip along its right side, which is the bottom plate's, and LVS found
  Rs on the input. The met4 now enters the top plate 1 um inside its own edge, and the
  fault `lag_on_bottom_plate` plants the mistake again for LVS to catch.
- **A via area under the cut size draws no cut.** A 0.2 um high via stack on the end of
  Rb left vbn open. That via area is now 0.4 um high.
- **The one-finger diode has one live dummy.** The dummy beside the diode's drain joins
  vbn to vss, so LVS counted four transistor classes against three until the schematic
  held it as Mbd.

### Figures with the drawn buffer

These runs are `signoff sim` of single benches with alolin_rfcore and alolin_buffer
extracted (capacitance only) and the other cells from their schematics, at the table's
code. The P1dB and desensitisation figures come from the `p1db` and `desense` benches
(`review/alolin_review.toml`), P1dB interpolated between the levels run (-12, -10, -8
and -6 dBm). The tank is today's, not the re-centred one.

| Figure | Corner | Before | After |
| --- | --- | --- | --- |
| gain (dB), `ac` | tt | 17.48 | 16.80 |
| NF (dB), `noise` | tt | 3.61 | 3.66 |
| NF (dB), `noise` | ss_hot | 4.42 | 4.56 |
| IIP3 (dBm), `iip3` | tt | 1.92 | 4.37 |
| power (mW), `power` | tt | 7.50 | 7.23 |
| follower current at vddb (mA), `power` | tt | 1.72 | 1.51 |
| P1dB (dBm) | tt | -8.8 (P1dB deck) | -7.2 |
| P1dB (dBm) | ss_hot | -11.4 (P1dB deck) | -9.5 |
| P1dB (dBm) | ss_cold | | -9.3 |
| P1dB (dBm) | ff_rchigh_cold | | -9.0 |
| desensitisation by two -20 dBm blockers (dB) | tt | | 0.08 |
| desensitisation by two -20 dBm blockers (dB) | ss_hot | 0.33 (desensitisation deck) | 0.21 |
| desensitisation by two -20 dBm blockers (dB) | ff_rchigh_cold | | 0.16 |

Gain, follower current and power at every locked corner (`ac` and `power`, buffer
extracted), against the fourth revision's sign-off figures:

| Corner | Gain before / after (dB) | Follower current before / after (mA) | Power before / after (mW) |
| --- | --- | --- | --- |
| tt | 17.48 / 16.80 | 1.72 / 1.51 | 7.50 / 7.23 |
| ss_cold | 19.36 / 18.11 | 1.87 / 1.44 | 6.82 / 6.21 |
| ss_hot | 18.61 / 17.45 | 1.76 / 1.46 | 7.02 / 6.64 |
| ff_cold | 16.11 / 15.69 | | 7.81 / 7.71 |
| ff_hot | 15.40 / 14.99 | 1.57 / 1.57 | 8.13 / 8.25 |
| ff_rchigh_cold | 20.37 / 19.24 | 1.66 / 1.55 | 8.16 / 8.06 |
| ff_rchigh_hot | 19.32 / 18.15 | | 6.60 / 6.68 |

The follower currents before are operating points of the present buffer. Power rose at
ff_hot and ff_rchigh_hot, because the diode now takes about 76 uA from vdd where it
took 15 uA.

ff_rchigh_cold has the highest gain (19.2 dB at 2.44 GHz), and ss_hot the least margin
in the sink (0.29 V over its Vdsat). The "before" figures of the large-signal rows come
from the ad hoc decks with the present buffer, which read within 0.05 dB of the benches
where both ran (P1dB at ss_hot, -9.55 against -9.53 dBm after). The present buffer's
P1dB at ss_cold and ff_rchigh_cold and its desensitisation there were not run.

### Open after this revision

- The model reads the gain 1.4 dB high at tt with the new buffer (18.20 against 16.80
  dB, `model` bench), and its IM3 phase 17 degrees off, while its IIP3 still agrees
  within 0.75 dB (0.41 dB before). The model's follower is a memoryless law behind a
  fixed admittance, and the sink's lagging drive is neither. Only tt was run, so
  `model_iip3` and `yield` at the other corners are unknown.
- P1dB with today's tank is -9.5 dBm at ss_hot, 0.5 dB inside the target, and the
  follower still cuts off near -11 dBm there. The re-centred tank's lower gain adds
  to that margin, and the two should be run together.
- The trim table is a code low for the new buffer. The `trim` bench with the buffer
  extracted finds the best code one step above the table's at every process: 12 at tt
  (4.70 against 4.37 dBm, deficit 0.34 dB), 12 at ss_cold (4.22 against 3.63 dBm,
  0.59 dB) and 13 at ff_cold (3.76 against 3.48 dBm, 0.27 dB), so `trim_deficit` fails
  at all three. The table was left as it is, because the re-centred tank moves the
  follower's share of IM3 again, and the codes should be chosen on the two together.
- The noise figure at ss_hot rose by 0.14 dB (4.42 to 4.56 dB). With the core's
  resistance extracted it was 4.94 dB before, so `make review-rc` should be run again.
- Only tt, ss_cold, ss_hot and ff_rchigh_cold were run for P1dB, tt, ss_hot and
  ff_rchigh_cold for desensitisation, and only tt for IIP3 and NF. The full sign-off of `signoff/alolin.toml` was not run.

## Sixth revision: operating points and what the review found

`make review-op` (schematic netlists, five locked corners) failed at first, because its
deck still named Mn1, which the power-down split into Mn1a and Mn1b. The deck now reads
Mn1a and also the sink's diode Mbn, its feed Mp2 and the wake switches. Every device
that it reads is in saturation at every corner; the closest to the edge are:

| Device | Corner | Vds (V) | Vdsat (V) | Current |
|---|---|---|---|---|
| Msk (sink) | ss_hot | 0.70 | 0.41 | 1.48 mA |
| Mp2 (diode feed) | ss_hot | 0.45 | 0.19 | 76 uA into Mbn |
| Mn1a (reference) | ss_cold | 0.34 | 0.16 | |

Once the wake window has ended, Mwk, Mwb and Mwbp carry under 2 fA at every corner,
because their two ends sit at the same DC voltage (vba and ga, vbm and g). Their
leakage therefore shifts neither gate bias.

The drawn buffer's diode Mbn sits between two dummies at each end (SA = SB = 1.87 um),
while the sink's fingers see 0.29 to 15.3 um to the edge of their diffusion. No run
with drawn SA and SB was made for the buffer, so the effect on the 20:1 ratio is
not known (open item `target_buffer_lod`).

The drawn buffer slowed CI more than its device count predicted: 49 one-finger devices
in place of two multi-finger instances made a tt two-tone 24% slower on a loaded host,
and the yield's follower deck, which simulates the buffer alone, 11 times slower. The
2-core CI run was stopped at 120 minutes (README). The fix, fewer and longer follower
and sink fingers within the noise figure's margin and the follower deck on the 70 ns
fit, is the next phase's first step (`target_ci_budget`).

