Design review
=============

The plan of alolin was reviewed before design, by reading and hand calculation. The
table below keeps each finding with its failing case, its severity, the fix, and the
test or run that covers it, with that run's result. Cases S1 and S2 come from a
second reading of the plan. Figures in rows R1 to R9, R11 and S1 are from the first
revision's schematic netlists at tt (1.8 V, 27 C, code 7); the findings R13 to R15
and A1 to A6, and the rows R10, R12 and S2, carry figures of the second revision,
taken with alolin_rfcore extracted from its layout. The ``review-*`` runs are make
targets described in ``review/README.md``.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 37

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - R1
     - The auxiliary returned to vss is driven about 11 degrees ahead of M1 and its
       current skips Ls, which caps the cancellation near 7 dB.
     - serious
     - Raux returns to s, the top of Ls. The Cc divider is 0.95 at 2.44 GHz (Cc 4.6 pF).
     - ``ds`` bench: 7.1 dB over code 0. ``iip3`` at every corner: -2.9 dBm or better.
   * - R2
     - A common-offset DC sweep weights the auxiliary wrongly, so a model built on it
       misreads IIP3.
     - serious
     - Separate offset sweeps of vbm and vba give M1's and M3's own terms. The model
       drives M3's set with k from an AC run, both through Ls.
     - ``review-r2``: the DC terms balance (abs(g3 of M3) k^3 = abs(g3 of M1)) at code
       0.5, while the two-tone optimum is code 7, where M3's DC term is 2.3 times M1's.
       The finding holds and is stronger than stated: DC terms alone cannot pick the
       code, because the second-order terms fed back through Ls set the optimum. The
       ``model`` bench (phase 3) drives M3's own terms through the Cc network and both
       devices through Ls: its IIP3 lies within 1.0 dB of the transistors' at every
       corner (table below).
   * - R3
     - Taylor terms at zero offset understate the auxiliary's IM3 by 16 to 20%.
     - moderate
     - Least-squares cubic fits over +-70 mV of gate offset.
     - ``tests/test_meas_cubic.py``: the fit over the two-tone swing is within 1.1% of
       the Bessel answer for an exponential device at 30 mV per tone, the Taylor term
       15% low. The model fits each device over the peak swing of its own two-tone
       (46 to 54 mV), because a fixed 70 mV window read M3's IM3 37% high at ss_cold
       against a two-tone run of the drawn core (design notes).
   * - R4
     - Port 2 of the sp bench DC-coupled to rfout moves the follower to another bias.
     - serious
     - A 100 nF bench DC block at port 2 with the 150 fF kept. The sp bench prints the
       follower current.
     - ``review-r4``: 1.667 mA in both the sp and the power bench (0.0% apart, limit 5%).
   * - R5
     - At 50 uA the auxiliary cannot reach cancellation.
     - serious
     - The auxiliary runs at 0.24 mA at code 7 (W = 200 um); the bias generator draws
       about 85 uA with the reference.
     - ``power``: 6.5 mW. ``ds``: 7.1 dB.
   * - R6
     - A large Raux caps the auxiliary's third-order term.
     - serious
     - Raux is 2.5 ohm, so I*Raux is 0.6 mV at code 7 (see also S1).
     - ``review-r6``: M3's g3 rises with code from 112 mA/V^3 at code 1 to 141 at
       code 12, then flattens as M3 leaves weak inversion.
   * - R7
     - The follower and the cascode node miss their IIP3 shares and cannot be
       cancelled.
     - serious
     - Follower at 1.6 mA (above the first budget), cascode three times M1's width,
       a follower load of 150 fF plus 10 fF of wire.
     - ``review-r7``: IIP3 at the tank node +5.1 dBm, at rfout +0.5 dBm, so the
       follower is the limiting stage and costs 4.6 dB. Every corner still meets
       -8 dBm with 5 dB to spare. The model holds the cascode node and the follower
       as laws of their gate and source voltages; the follower's DC law gives 3.4 to
       5.1 dB less IM3 than the buffer under two tones, so its cubic terms are matched
       to that block run (``model`` bench, table below).
   * - R8
     - A held code loses the cancellation over temperature.
     - serious
     - The ladder drop below the replica is nearly constant in volts (res_high_po
       carrying a mirrored current), so M3's current rises with temperature.
     - ``review-r8``: the ratio of M3's term to M1's, against 27 C, moves by -2.5% at
       -20 C and +10.6% at 85 C at tt, by +2.2% and +2.5% at ss, and by -7.3% and
       -6.4% at ff. The tt hot case is 0.6% past the plan's 10% aim. ``iip3`` at
       ss_cold, ss_hot, ff_cold and ff_hot: -1.5, -2.9, -2.8 and -2.2 dBm.
   * - R9
     - With every bit low the ladder floats and M3 stays on.
     - moderate
     - A NOR of the bits drives a pull-down on vba and opens a pass switch at the
       ladder's foot.
     - ``ds`` bench prints M3's current at code 0: about 5 pA (limit 1 uA).
   * - R10
     - Grouping the cells for the drawing hides vbm.
     - moderate
     - alolin_rfcore keeps vbm_o and vbm on separate labelled pins.
     - ``signoff run signoff/alolin_rfcore.toml``: LVS matches all ten ports as separate
       nets; Mb1 sits on vbm_o and M1's gate on g, with 6 aF between them in the
       extraction.
   * - R11
     - A resistor's instance temperature does not set its noise temperature, so a
       5.0 dB noise figure reads 4.4 dB at 85 C.
     - moderate
     - The source resistor is noiseless and F = 1 + inoise^2/(4 k 290 K 50 ohm).
     - ``tests/test_meas_noise.py``: a known resistive network at 290 K and at 85 C
       reads its hand-calculated noise figure.
   * - R12
     - A 15-code two-tone trim at every corner is most of CI's time.
     - moderate
     - The trim bench runs every code in one ngspice run per process (tt, ss_cold,
       ff_cold), one run a corner beside the others.
     - On the extracted core a code takes about 70 s, because the extraction holds
       every finger as a device. With the model and yield benches added, the sign-off
       ``trim`` bench sweeps codes 6 to 14 (four either side of the table's code) and
       ``make review-trim`` sweeps every code. CI's wall time is recorded in the
       README.
   * - S1
     - Raux is set where the auxiliary's term no longer follows its current: with
       y = I*Raux/(n kT/q), the term goes as (1-2y)/(1+y)^5, so at 0.12 mA and 50 ohm
       a higher code adds no cancellation and the term falls 44% at 85 C.
     - serious
     - Raux is 2.5 ohm, so y is about 0.02 at code 7 and the factor lies between 0.87
       and 0.90 from -20 to 85 C.
     - The project's own row ``aux_degeneration`` holds gm*Raux of M3 at or below 0.05
       at every corner (factor 0.70 or more); it reads 0.007 to 0.024. Also
       ``review-r6`` (term rises with code up to code 12) and ``review-r8`` (ratio
       within 2.5% to 10.6% over temperature), as above.
   * - S2
     - Nothing checks that the codes in the trim table are those that the 27 C, 1.8 V
       trim selects, so sign-off could qualify a code that the trim procedure does not
       produce.
     - moderate
     - The trim bench must select each process's code at 27 C and 1.8 V on the
       current netlist and stop with an error if the choice differs from the trim
       table. Because of R2 it must select by two-tone IIP3 (or by the model once it
       holds the feedback through Ls), not by DC terms alone.
     - The ``trim`` bench and its row ``trim_deficit`` (0.2 dB) at tt, ss_cold and
       ff_cold. On the extracted core it picked code 10 at every process; with the
       earlier table (9, 10, 8) it read deficits of 0.10, 0 and 0.20 dB, and the ff
       deficit failed the row until the table was updated.

Review of the first revision and of the revised plan
----------------------------------------------------

The first revision was reviewed by simulation, and the revised plan was reviewed
against it. Each finding below was fixed in the second revision. Unless a row says
otherwise, its figures come from the sign-off benches or the ``review-*`` runs on the
second revision, with alolin_rfcore extracted from its layout and the trim table at
code 10 for every process.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 37

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - R13
     - The code hardly trims: IIP3 at tt moved by about 1 dB over codes 1 to 15,
       with M3 past the peak of its term and its IM3 10 to 13 degrees off antiphase.
     - serious
     - M3 is six units of 50 um at L = 0.18 um in weak inversion (50 to 170 uA at
       code 10 and 27 C), a ladder step of 750 ohm by design (890 ohm with its ends), and R0 set for an optimum near
       mid-range. L = 0.18 um took the auxiliary's angle at ff from 17 to 6 degrees
       on the schematic (design notes).
     - ``trim`` bench (table below): best code 10 at tt, ss and ff. Four codes either
       side IIP3 falls by 2.65 and 2.51 dB at tt, 2.81 and 1.76 dB at ss, 0.75 and
       0.40 dB at ff. The 2 dB aim is met at tt only. ``review-r6``: M3's g3 rises
       from 44 mA/V^3 at code 1 to 220 at code 15.
   * - R14
     - The locked corners miss the worst IIP3 case.
     - moderate
     - The worst crossing found outside CI is a corner of the project's own
       configuration.
     - ``review-crossed`` (table below): the worst crossing for IIP3 is ff with high
       resistors and capacitors at -20 C and 1.98 V, -4.86 dBm. It is the corner
       ``ff_rchigh_cold`` of ``signoff/alolin.toml``, so every row holds there in CI.
   * - R15
     - Currents leave their budget at the corners.
     - moderate
     - M1 with 1 um fingers and Mb1 one such finger (1:70); the own row
       ``power_corners`` holds 10 mW at every corner.
     - ``review-r8``: at 1.8 V M1 stays within -7% to +9% of tt from ss to ff and -20
       to 85 C. ``review-currents``: the supply moves it through M2's gate at vdd, to
       -17.3% at ss_cold and +19.7% at ff_hot, so the 15% aim is missed (open, design
       notes). M3 at code 10 and 27 C: 123 uA at tt, 96 uA at ss and 167 uA at ff, so
       the 0.15 mA aim is missed at ff. ``power_corners``: 7.6 mW at most.
   * - A1
     - Tying the follower's body to its source raises its IM3.
     - serious
     - Body on vss, no deep n-well, 1.6 mA, and the follower widened to 120 um.
     - ``review-r7`` at tt, code 10: x +0.15 dBm, tank node d +5.75 dBm, rfout
       +2.99 dBm, so the follower costs 2.77 dB of the cancelled core; at code 0 it
       costs 0.48 dB. ``review-phasors`` (below): the tank node reaches +9.85 dBm at
       code 9.
   * - A2
     - A weak-inversion M3 sized by current density loads M1's gate.
     - serious
     - M3 at 300 um (a 400 um trial put the noise figure at ss_hot at 6.0 dB); the
       input network was re-derived with the Cc branch in place (Lg 8 nH, Cex
       removed).
     - ``s11``, ``nf`` and ``gain`` rows at every corner and the own corner (README).
   * - A3
     - The ladder drop follows the resistor corner, so a fast die with high
       resistors is held at the fast code far from its optimum.
     - moderate
     - The worst crossing is a corner of the own configuration.
     - ``review-crossed``: ff with high resistors and capacitors is the worst IIP3
       crossing, as predicted, and holds -4.86 dBm.
   * - A4
     - Extraction loses the auxiliary's probes.
     - moderate
     - ``sa`` and ``x`` are labelled ports; the ``aux`` bench reads v(sa) - v(s) and
       an AC run through an offset source on vba; the DC terms are read from the
       core current through Ls.
     - The ``aux`` row runs on the extracted core (0.0035 to 0.0070). ``review-gterms``
       reads M1's and M3's currents within 0.01% of the schematic's device currents.
       The ``model`` and ``yield`` benches read the same labelled ports only (ports of
       alolin_rfcore held by sources, the Ls current and Raux's drop).
   * - A5
     - Giving Mb1 M1's finger width breaks the bias budget.
     - moderate
     - M1's finger width is 1 um, so Mb1 draws 23 uA for 1.6 mA.
     - ``power`` at every corner; ``review-gterms``: M1's g3 -29.4 mA/V^3 at tt.
   * - A6
     - The trim rule fails on a flat top.
     - moderate
     - The trim bench passes when the table code is within 0.2 dB of the best.
     - ``trim_deficit`` at tt, ss_cold and ff_cold. At ff codes 9 to 11 lie within
       0.07 dB of each other.

IIP3 against code, second revision
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Two-tone IIP3 at rfout in dBm, 27 C and 1.8 V, from the ``trim`` bench on the extracted
core (``signoff sim`` of the sign-off configuration at tt, ss_cold and ff_cold).

======  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====
Corner  0      1      2      3      4      5      6      7      8      9      10     11     12     13     14     15
======  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====
tt      -4.19  -2.38  -1.99  -1.59  -0.98  -0.42  0.34   1.09   2.28   2.88   2.99   2.54   1.66   1.05   0.48   0.11
ss      -4.77  -3.62  -3.32  -3.01  -2.53  -2.08  -1.48  -0.87  0.16   0.83   1.33   1.31   0.72   0.15   -0.43  -0.82
ff      -4.65  -2.56  -2.28  -2.01  -1.66  -1.38  -1.07  -0.81  -0.52  -0.38  -0.31  -0.32  -0.42  -0.54  -0.72  -0.88
======  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====

The design aims were a best code from 3 to 12 (met: 10 at every process), a fall of
2 dB four codes either side (met at tt only) and +3 dBm at tt (missed by 0.01 dB).
The attempts are in the design notes. At ff the auxiliary's vector stays 13 degrees
off antiphase even at the tank node, which flattens the top.

IM3 phasors and stage split, second revision
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

From the raw files of ``review-phasors`` (27 C, 1.8 V, extracted core). The auxiliary's
vector is the 2f1-f2 product at the code less the product at code 0, given as its size
over the code-0 product and its angle from exact antiphase (negative where it lags).
The target itself stopped with an error, because at tt and code 9 the product at the
tank node lay 8.4 dB above the empty bin, under the 10 dB that the measurement needs,
so the figures below were read from its raw files with the same FFT and no floor rule.

======  ======  ============  ============  ===========  ============  ===========
Corner  Node    Code 0 IIP3   Code 10 IIP3  Best (code)  Vector size   Angle (deg)
======  ======  ============  ============  ===========  ============  ===========
tt      d       -3.71         5.75          9.85 (9)     1.09          -2.3
tt      rfout   -4.19         2.99          2.99 (10)    0.96          -11.3
ss      d       -3.97         4.52          5.96 (9)     1.09          -5.3
ss      rfout   -4.77         1.33          1.33 (10)    0.89          -13.2
ff      d       -4.19         1.96          1.96 (10)    0.90          -13.3
ff      rfout   -4.65         -0.31         -0.31 (10)   0.80          -20.9
======  ======  ============  ============  ===========  ============  ===========

The tank node cancels to within 2 to 5 degrees at tt and ss. The follower adds its own
IM3 about 9 degrees away, so at rfout the residual sets IIP3 near +3 dBm at tt.

Crossed corners, second revision
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``review-crossed`` on the extracted core, each crossing at its process's table code;
the worst of each row over the crossings. The table of every crossing is in
``review/crossed.md``.

==============  =======  =======  ==============
Row             Limit    Worst    Crossing
==============  =======  =======  ==============
gain (dB)       >= 11    14.09    ss_rclow_hot
nf (dB)         <= 5     4.87     ss_rclow_hot
s11 (dB)        <= -7    -11.34   ss_rclow_hot
iip3 (dBm)      >= -8    -4.86    ff_rchigh_cold
K               >= 1     36.8     ff_rchigh_cold
delta           <= 1     0.413    fs_hot
power (mW)      <= 10    7.64     ss_rclow_cold
aux loop gain   <= 0.05  0.0072   ss_rclow_cold
==============  =======  =======  ==============

No row is missed at any crossing. The noise figure at ss with low resistors and
capacitors at 85 C and 1.62 V comes within 0.13 dB of its limit.

Model against the transistors, third revision
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ``model`` bench at each corner's code, run with ``signoff sim`` on a copy of the
sign-off configuration (extracted core). Both IIP3 figures come from the same two-tone
test and measurement; the phase is the worse IM3 product's, referred to its tones.

==============  ===========  =================  ==========  ================  ======================  ====================================
Corner          Model (dBm)  Transistors (dBm)  Error (dB)  Gain, model (dB)  Gain, transistors (dB)  IM3 phase, model / transistors (deg)
==============  ===========  =================  ==========  ================  ======================  ====================================
tt              +3.78        +2.99              0.80        17.63             17.59                   -96 / -84
ss_cold         +1.09        +0.24              0.84        18.50             18.65                   -166 / -148
ss_hot          +1.02        +0.01              1.01        17.86             18.02                   -139 / -128
ff_cold         -1.43        -1.56              0.14        17.78             17.65                   -105 / -104
ff_hot          -0.06        -0.07              0.01        16.58             16.49                   -122 / -117
ff_rchigh_cold  -4.47        -4.86              0.39        21.06             21.11                   -125 / -123
==============  ===========  =================  ==========  ================  ======================  ====================================

The model reads high at the corners where the core cancels deepest (tt and ss), where
the residual is a small difference of large vectors, and within 0.4 dB at ff. With the
planted coupling-capacitor fault (Cc a tenth of its area) the model's IIP3 at tt falls
to -3.86 dBm and the transistors' to -3.52 dBm, and the row ``iip3_over_code0`` fails
at 1.0 dB.

Yield prediction against the transistors, third revision
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make review-yield``: the first ten fixed-seed mismatch samples at ss_cold and ss_hot,
each predicted by the model from its own block simulations and run through the
transistors' two-tone. The difference is the model's IIP3 less the transistors'.

=======  =======  =========  ==========  ==========
Corner   Samples  Mean (dB)  Sigma (dB)  Worst (dB)
=======  =======  =========  ==========  ==========
ss_cold  10       -0.73      1.46        -3.01
ss_hot   10       -0.38      2.12        -3.73
=======  =======  =========  ==========  ==========

The spread is wider than the nominal agreement. The large misses come from samples
whose transistors cancel deeply (+6.1 to +8.0 dBm), where the model reads 2.9 to 3.7 dB
low. The three samples nearest the yield limit (transistors -1.00 to -0.36 dBm) are
predicted within 1.1 dB. In the ``yield`` bench all 200 samples predict above -10 dBm
(lowest -7.86 dBm at ss_cold and -4.56 dBm at ss_hot), so the row reads 1.0 at both
corners.

Review of the third revision and of the fourth plan
---------------------------------------------------

The third revision was reviewed against silicon effects that its rows do not see (gate
resistance, diffusion context, mirror area, code pin levels, the supply), and the plan
for phases 4 to 6 was then reviewed by hand and with short runs on that revision. Each
finding below names the fourth revision's fix and the run that covers it. Unless a row
says otherwise, its figures come from the sign-off benches or the ``review-*`` runs of
the fourth revision, with alolin_rfcore extracted from its layout (capacitance only),
M1 at 2.0 mA and the trim table at code 11 for tt and ss and 12 for ff.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 37

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - R16
     - Gate resistance of the drawn devices is in no row: about 42 ohm at ga and 8 ohm
       at g put NF at ss_hot at 7.6 dB with Magic's resistance extraction.
     - serious
     - Every RF finger is contacted at both ends with its own cuts: M1 70 x 1 um, M2
       60 x 2.5 um, M3 66 x 4.55 um. The layout script prints each device's gate
       resistance (M1 1.57, M2 2.32, M3 2.38 ohm). The input network was re-derived
       for the new gate capacitance (Lg 7.25 nH), and M1 runs at 2.0 mA.
     - ``review-rc`` (core extracted with resistance): NF 4.06 dB at tt and 4.94 dB at
       ss_hot (sign-off netlist 3.61 and 4.42 dB), gain 16.88 and 17.98 dB, S11 -12.3
       and -12.8 dB. The third revision read 7.59 dB at ss_hot there; the attempts are
       in the design notes. The design target of 4.8 dB is missed (open items).
       ``review-rc-gate`` (Re(Z) at 2.44 GHz at tt with resistance extracted, less
       the capacitance-only figure): M1 1.98 ohm at g (budget 2), M2 4.36 ohm at vcas
       (budget 5), M3 6.70 ohm at ga (budget 3). M3's budget holds on the drawn
       geometry and is missed on Magic's extraction, which places each gate at one
       point of its finger (design notes); listed in the open items.
   * - R17
     - The replica and the bias diode sit in another diffusion context than the
       devices they mirror.
     - serious (risk)
     - Mb1 (8 fingers) and M3r (2 fingers) are inner fingers of diffusions with two
       dummy fingers at each end.
     - ``review-lod`` (every finger's drawn SA, SB and SD): M1 to Mb1 9.09 against
       8.75 (+3.8%), M3 unit to M3r 5.55 against 5.5 (+1.0%), aim 5%. One dummy at
       each end read +5.8% and +12.7%.
   * - R18
     - Nothing checks the common centroid.
     - moderate
     - The layout script stops if the M3 units' centroid is more than 5 nm off the
       replica's centre.
     - ``make layout``: the units' centroid is 0.000 um from M3r. The guard stopped the
       first placement of this revision, 0.35 um off.
   * - R19
     - The code depends on the pin level at ss_cold: bits at 0.9 and 0.1 vdd turned
       code 10 into an effective code 5.
     - moderate
     - An inverter pair restores each bit inside alolin_ladder; the switches are 60 um,
       140 to 149 ohm at ss_cold against the 990 ohm step (0.14 to 0.15 of a step).
     - Own row ``code_levels``: 0 mV at every corner, with the pins at 0.9 and 0.1
       vdd (for example 1.458 and 0.162 V at ss_cold). The third revision's ladder
       read 45.5 mV at ss_cold in the same bench.
   * - R20
     - M1's current follows the supply through M2's gate at vdd (-17.3% to +19.7% of
       tt).
     - moderate
     - vcas from alolin_bias (Mc2 over Rc, 1.27 V at tt) with Ccas 3.6 pF in
       alolin_network; Mb1's feed and the code re-centred on the extraction.
     - ``bias_spread`` at code 0 over the corners: M1 from -9.5% (ff_cold) to +6.8%
       (ss_hot) of tt (1.96 mA). M1 and M2 saturated at every corner, M2 with more
       than 1 V over its Vdsat (``review-op``, design notes). ``power_corners``: 6.82
       to 8.16 mW.
   * - R21
     - The model that a user loads is not the one the rows judge.
     - serious
     - The model bench writes one parameter card per corner, ``make`` collects them
       into ``build/model/``, and the Verilog-A defaults are the tt card.
     - ``make model-check`` against the sign-off run: the deck
       ``model/alolin_lna_tt.sp`` with the tt card gives the model bench's tt gain
       (17.62 dB) and IIP3 (+2.32 dBm) within 2e-5 dB.
   * - R22
     - Yield predictions compress the spread.
     - moderate
     - R23 first; the recorded comparison widened to 20 samples a slow corner with
       slope and error sigma.
     - ``make review-yield`` (20 samples a slow corner, model less transistors):
       mean +0.64 dB at ss_cold and +0.42 dB at ss_hot, error sigma 0.17 and 0.08
       dB, worst +1.09 and +0.63 dB, slope 1.33 and 1.27, correlation 1.00 at both.
       The model now follows each sample and slightly widens the spread, where the
       third revision's slope was 0.34.
   * - R23
     - The follower's terms in each yield sample come from another mismatch draw.
     - moderate
     - The block deck keeps the whole circuit's instance order; the follower's
       two-tone deck takes the threshold shifts that the block deck drew.
     - The ``yield`` bench prints the follower current of the circuit, the block deck
       and the two-tone deck: in the sign-off run at ss_hot, samples 1 and 2, all three
       read 1711.99 and 1758.24 uA.
   * - R24
     - An explicit code is silently ignored.
     - moderate
     - An explicit ``code`` overrides the trim table in every deck and command bench;
       the iip3, model and yield benches print the code that they ran.
     - ``make review-model-codes``: the bench ran and printed code 7 and
       code 13 at tt; model -0.20 and +1.71 dBm against transistors -0.25 and +1.38
       dBm (0.05 and 0.34 dB apart).
   * - R25
     - Untested model paths.
     - minor
     - Known-answer tests for the gain from half the EMF, the worse-side phase, the Raux
       split and the follower correction.
     - ``tests/test_meas_known.py``: each one-line mutation of the review fails at
       least one test (tried by hand).
   * - R26
     - Stale figures in schematics and notes.
     - minor
     - The ladder's and network's notes, ``meas/README.md`` and the Makefile's picture
       target (``PYTHON_EXE``, checked for the klayout module) were mended.
     - Reading. The tables of the second and third revisions below keep their own
       headings and figures.
   * - R27
     - CI is near its aim and will grow.
     - moderate
     - Settling, KLU and a coarser time step were measured and rejected (each moved
       IIP3 or saved nothing); the yield's follower law went from 4284 to 99 points.
     - ``make signoff``: 25 minutes and 168 CPU-minutes on 8 cores for
       ``signoff/alolin.toml``, so the 30-minute aim holds and the 150 CPU-minute
       budget was missed (an open item until the fifth revision, see R33). The
       extracted core holds 217 devices (173 in the third revision). CI on a clean
       clone with an empty HOME, with the seventh corner: 29.5 minutes and 206
       CPU-minutes on 8 cores (the fourth revision's record; R33 gives the fifth's).
   * - R28
     - The one-finger bias diode sets M1's current spread (21.9%).
     - serious
     - Mb1 is 8 of M1's fingers between dummies; Mref, Mn1 and Mlad 4 um by 2 um and
       Mp0 16 um by 2 um (four times their area).
     - Own row ``bias_spread``: 6.4% at tt over seeds 1 to 20 (limit 8%).
   * - R29
     - The three-sigma mismatch row is a draw.
     - serious
     - The spread narrowed (R28); seeds 1 to 20 and the row kept; a 100-sample record.
     - ``make review-mismatch`` (100 samples at ss_hot): minimum -1.98 dBm,
       5th percentile -1.72, median -1.29, mean -1.27, sigma 0.29 dB; mean less three
       sigma -2.21 dBm over seeds 1 to 20 and -2.13 dBm over all 100 (aim -6 dBm);
       none under -8 dBm. The two-tone gain spans 18.04 to 19.03 dB (sigma 0.18 dB,
       0.75 dB in the third revision) and correlates with IIP3 at -0.78.
   * - R30
     - A deep null voids a sample.
     - moderate
     - A product under the floor gives the intercept's lower bound (``iip3_dbm``, with
       ``iip3_bounded``), and the post reruns that sample to 420 ns for the resolved
       figure (``iip3_resolved_dbm``) that the three-sigma row takes.
     - ``tests/test_meas_floor.py``: the bound, the rerun that resolves, a null that
       stays unresolved, and B5's arithmetic in both rows.
   * - R31
     - Linearity falls above -20 dBm per tone.
     - serious for the user's case
     - Sixth revision: the follower's sink is driven from the tank through a lagging
       RC, and the tank sits above the band with a light load (15.2 dB at tt).
     - ``make review-large`` before and after (``review/large.md``), and the own rows
       ``p1db`` (compression at -10 dBm at most 1 dB, at the four high-gain corners)
       and ``desense`` (two -20 dBm blockers, at most 1 dB, at ss_hot and
       ff_rchigh_hot). Before: P1dB -9.3 and -11.9 dBm at tt and ss_hot. After: P1dB
       -5.4 and -7.6 dBm there, 0.36 dB of compression at -10 dBm at worst
       (ff_rchigh_hot) and 0.17 dB of desensitisation at worst, over the seven
       corners; two -15 dBm blockers desensitise by 0.17 and 0.82 dB at tt and ss_hot.
   * - R32
     - IIP3 at the held code follows the supply.
     - minor
     - Revisited with the cascode bias.
     - ``make review-supply`` (27 C, table code): at 1.62, 1.8 and 1.98 V,
       tt +1.45, +1.90 and +1.94 dBm, ss -0.57, +0.74 and +1.08 dBm, ff +1.90, +1.96
       and +1.91 dBm. The third revision moved from +5.80 to +1.75 dBm at tt; with
       vcas only the slow process at 1.62 V still falls by 1.3 dB.
   * - B1
     - A four-finger Mb1 cannot hold M1's current within 5%.
     - serious
     - As R28; the bias allocation is exceeded (Mb1 takes about 0.3 mA).
     - ``bias_spread`` as R28.
   * - B2
     - P1dB of -6 dBm cannot be reached at the planned gain.
     - serious
     - The normal mode aims at -10 dBm (met, as R31); -6 dBm is left to the low-gain
       mode of phase 8.
     - Rows ``p1db`` and ``desense``; the low-gain mode is not built.
   * - B3
     - The planned two-tone saving does not exist.
     - serious
     - The 100 ns window kept; see R27.
     - As R27.
   * - B4
     - Wake-up overshoots at ga.
     - moderate
     - For about 1 us after en rises, switches in alolin_network short Rb and Rba, so
       that Cc charges from both bias feeds instead of through them.
     - Own rows ``power_down`` (at most 1 uA, 0.44 uA at ff_hot) and ``wake_up`` (at
       most 2 us, 0.58 to 1.17 us over the corners; 1.01 to 1.27 us over four
       mismatch samples at ss_cold). ga still overshoots within the window, by 22 to
       114 mV.
   * - B5
     - A lower bound flatters the three-sigma row.
     - moderate
     - As R30: the bound serves the worst-sample row only.
     - ``tests/test_meas_floor.py``.
   * - B6
     - The NF target and the gate-resistance budget do not fit.
     - moderate
     - Judged on the resistance extraction; the design target is 4.8 dB there.
     - As R16.
   * - B7
     - Devices written with nf take the wrong bin outside the sign-off.
     - moderate
     - Ratios and the code are centred on the extraction, which holds one device a
       finger.
     - At tt the nf form and the one-finger form of M1 and Mb1 carry the same current
       under the sign-off's settings (1.6263 mA), 2.3% apart at ff_cold; a mirror
       written with nf reads its mismatch low (5.1% against 6.5%, design notes).

IIP3 against code, fourth revision
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Two-tone IIP3 at rfout in dBm, 27 C and 1.8 V, from the ``trim_all`` bench on the
extracted core (``signoff sim`` of ``review/alolin_review.toml`` at tt, ss_cold and
ff_cold), with M1 at 2.0 mA. The best code is 11 at tt and ss and 12 at ff, the codes of
the trim table.

======  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====
Corner  0      1      2      3      4      5      6      7      8      9      10     11     12     13     14     15
======  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====
tt      -4.09  -2.72  -2.45  -2.14  -1.76  -1.33  -0.83  -0.25  0.42   1.08   1.64   1.90   1.76   1.38   0.93   0.57
ss      -4.00  -3.08  -2.86  -2.61  -2.31  -1.96  -1.54  -1.08  -0.53  0.00   0.47   0.74   0.71   0.46   0.11   -0.20
ff      -4.40  -2.63  -2.36  -2.04  -1.68  -1.27  -0.80  -0.28  0.31   0.89   1.43   1.82   1.96   1.85   1.59   1.29
======  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====

From code 0 to the best code the curve rises by 6.0 dB at tt, 4.7 dB at ss and 6.4 dB
at ff, so the slow process has the least range. Above the best code it falls slowly (1.33 dB four codes up at tt), because there the residual is set by
the follower's own IM3, so the plan's 2 dB fall is met only below the best code at tt
(design notes).

Model against the transistors, fourth revision
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ``model`` bench of the sign-off run (``make signoff``) at each corner's code, with
vcas held at its bias in the block decks. Both IIP3 figures come from the same two-tone
test and measurement.

==============  ====  ===========  =================  ==========  ================  ======================  ====================================
Corner          Code  Model (dBm)  Transistors (dBm)  Error (dB)  Gain, model (dB)  Gain, transistors (dB)  IM3 phase, model / transistors (deg)
==============  ====  ===========  =================  ==========  ================  ======================  ====================================
tt              11    +2.32        +1.90              0.42        17.62             17.50                   -87 / -96
ss_cold         11    -0.01        -0.59              0.59        19.36             19.35                   -121 / -123
ss_hot          11    -0.92        -1.33              0.42        18.59             18.60                   -116 / -118
ff_cold         12    +1.73        +1.41              0.32        16.28             16.12                   -62 / -73
ff_hot          12    +2.43        +1.86              0.57        15.55             15.41                   -125 / -122
ff_rchigh_cold  12    -1.08        -1.47              0.39        20.46             20.37                   -104 / -107
==============  ====  ===========  =================  ==========  ================  ======================  ====================================

The model reads 0.32 to 0.59 dB high at every corner, within the 1.5 dB of the row, and
its gain lies within 0.16 dB of the transistors'. The plain deck that loads the tt card
reproduces the tt row within 2e-5 dB (``make model-check``).

Crossed corners, fourth revision
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make review-crossed`` at the nine crossings of the third revision, each at its
process's table code, with the extracted core (table in ``review/crossed.md``). No row
is missed. The worst crossing for IIP3 moved from ff with high resistors and
capacitors at -20 C and 1.98 V to the same pairing at 85 C and 1.62 V (-2.30 dBm), so
that crossing became the sign-off corner ``ff_rchigh_hot`` beside ``ff_rchigh_cold``
(R14 kept). The closest any crossing comes to a limit is ss with low resistors and
capacitors at 85 C and 1.62 V: NF 4.79 dB and S11 -10.2 dB.


Review of the fourth revision and of the fifth plan
---------------------------------------------------

The fourth revision was measured on a clean clone, and the plan for phases 5 to 7 was
reviewed by reading and with short decks on that revision. Phase 5 answers the findings
on CI's cost and on benches that name devices inside cells that will be drawn; the
others name the phase that will cover them.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 37

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - R33
     - CI took 130 minutes on 2 cores (54.7 minutes on 8 busy cores), past its
       120-minute limit: the yield bench 45%, two-tones 46%.
     - serious
     - Profile first (``make profile``, printed after every ``make test``); the yield's
       per-sample decks cut (DC sweeps stepped from the last point, one port of each
       block driven at once, grids ending on their fit windows); every two-tone
       measured by a least-squares fit over 20 to 70 ns; the trim's codes split over
       parallel runs. No sample, corner or code was dropped and the 4 ps step stays.
     - README's CI record, two clean clones with an empty HOME started together:
       84.4 minutes on 2 cores and 35.2 minutes on 6, with the reference two-tone at
       133.8 s (37.8 and 15.8 times it, against the plan's 60 and 20; the fourth
       revision 87 and 36 times). Both SIGNOFF PASS with the same figures. Every
       figure is within 0.04 dB of the fourth revision's: IIP3 rose by 0.011 to 0.039
       dB at the corners and the mismatch rows by 0.013 to 0.017 dB, ``model_iip3``
       fell by 0.007 to 0.037 dB and the yield stays 1. ``make review-yield``: mean
       error +0.63 and +0.41 dB, sigma 0.16 and 0.08 dB, slope 1.33 and 1.26 at
       ss_cold and ss_hot (fourth revision +0.64 and +0.42, 0.17 and 0.08, 1.33 and
       1.27).
   * - R34
     - IIP3 with the core's resistance extracted is not recorded in the project.
     - moderate
     - A recorded run on a resistance network reduced to the RF nets (C5).
     - Phase 7. The review's own run read +2.32, -0.67 and -1.78 dBm at tt, ss_hot
       and ff_rchigh_hot, 0.4 to 0.7 dB above the capacitance-only figures.
   * - R35
     - NF at ss_hot with resistance keeps 0.06 dB to its limit.
     - moderate
     - The 5 dB bar stays on the rc netlist and no current is added; ``review-rc``
       after every change to the core or network.
     - Phase 5 changed neither the core nor the network, so ``review-rc`` was not
       rerun; its last result is 4.94 dB at ss_hot (R16).
   * - R36
     - The specification's current guide is exceeded (M1 2.0 mA, follower 1.7 mA).
     - minor
     - The open item ``target_current_budget`` and the datasheet's misses table
       give the split against the guide; phase 6 keeps the follower's current.
     - Rows ``power`` and ``power_corners`` (7.50 mW at tt, 8.16 mW at most).
   * - R37
     - An integrator cannot place the IP: only alolin_rfcore is drawn.
     - serious for the product
     - Ladder, network and buffer drawn, alolin_ip assembled with whole-IP LVS.
     - Phases 6 and 7 (``target_drawn_cells`` in the open items). Each cell's budget
       of extracted devices is stated in the README.
   * - R38
     - The tank and the input match sit above the band, so the gain follows the
       capacitor corner (15.4 to 20.4 dB).
     - minor
     - Centre the tank, give in-band flatness per corner and a finer .s2p grid.
     - Not centred: three centred tanks cost NF at ss_hot (5.33 dB with the core's
       resistance extracted for the one loaded to 17 dB), so the tank sits further
       above the band (peak 2.68 to 2.80 GHz) with a light load, and the gain (13.5 to
       18.0 dB) still follows the capacitor corner (open item
       ``target_tank_centred``). The ac bench prints the flatness (1.02 to 1.45 dB),
       and the .s2p files hold the band edges and 5 MHz steps, tested in
       ``tests/test_doc_curves.py``.
   * - C1
     - Drawing the buffer breaks five benches that name ``@m...xbuffer.xmsf...``.
     - serious
     - The buffer's supply is the pin ``vddb`` of alolin_wiring, joined to vdd in
       alolin_lna, and the power, sp and model decks read the follower's current
       through a bench source there. The yield's block deck writes, and its follower
       deck alters, the threshold shift of every transistor that the sample's own
       netlist holds in alolin_buffer.
     - ``tests/test_meas_model.py`` on an extracted buffer of one-finger devices, on
       the schematic's form and on netlists that must fail, and an ngspice test that
       the shifts carry over. The power and sp rows at tt read as before (7.500 mW,
       1.7216 mA). No bench of a row names a device inside a cell that is or will be
       drawn; only ``review-op``, which reads every device's operating point by name,
       does so, and it runs on the schematic netlists. The sixth revision's sign-off
       runs every row with alolin_buffer extracted.
   * - C2
     - 75 minutes on 2 cores cannot hold with the plan's own rules.
     - serious
     - As R33, to at most 90 minutes on 2 cores, and a budget of extracted devices
       for each cell still to be drawn.
     - 84.4 minutes on 2 cores and 35.2 on 6 (R33). The budgets are in the README (95 transistor devices for the
       four cells, about 19 minutes of CI on 2 cores). The sixth revision, with the
       buffer drawn, took 60.7 minutes on 6 cores (28.9 times the reference), and on 2
       cores it was stopped unfinished at 120 minutes (about 150 needed), because the
       buffer's 49 one-finger devices slow every transient (open item
       ``target_ci_budget``).
   * - C3
     - P1dB of -10 dBm is out of reach at the high-gain corners.
     - serious
     - Centre the tank and set the gain by its loading, near 16 to 17 dB.
     - Met another way: the lagged sink lets the follower pull the load down while
       rfout falls, and the tank above the band lowers the gain at the high-gain
       corners to 17.0 and 18.0 dB; compression at -10 dBm reads 0.36 dB at worst
       (row ``p1db``).
   * - C4
     - The IP's configuration cannot compare with the models configuration.
     - moderate
     - A command bench runs the two-tone on the assembled and on the leaf extractions
       at the same corner and code.
     - Phase 7.
   * - C5
     - IIP3 with the core's resistance extracted did not finish in 30 minutes.
     - moderate
     - A longer limit on the recorded bench and a network reduced to the RF nets,
       checked against the full extraction's NF.
     - Phase 7.

The sixth revision
------------------

The sixth revision adds the en pin with its power-down switches and wake window, the
lagged-sink follower with alolin_buffer drawn, and the tank above the band. It was not
given a separate review; its runs below cover the rows B2, B4, R31, R38, C1 and C3
above.

IIP3 against code, sixth revision
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Two-tone IIP3 at rfout in dBm, 27 C and 1.8 V, from the ``trim`` bench (codes 6 to 14)
with alolin_rfcore and alolin_buffer extracted (``signoff sim`` of the sign-off
configuration at tt, ss_cold and ff_cold). The best codes are 11, 11 and 12, the codes
of the trim table.

======  =====  =====  =====  =====  =====  =====  =====  =====  =====
Corner  6      7      8      9      10     11     12     13     14
======  =====  =====  =====  =====  =====  =====  =====  =====  =====
tt      -0.03  0.82   1.96   3.38   5.10   5.93   4.76   3.40   2.41
ss      -0.38  0.44   1.59   3.08   5.02   5.88   4.27   2.74   1.71
ff      -0.30  0.37   1.19   2.13   3.21   4.24   4.81   4.62   4.02
======  =====  =====  =====  =====  =====  =====  =====  =====  =====

With the follower's IM3 smaller, the peak is sharper than in the fourth revision: four
codes below the best code IIP3 falls by 5.1, 5.4 and 3.6 dB, and three codes above by
3.5 and 4.2 dB at tt and ss. At ff two codes above fall by only 0.8 dB, and code 15 was
not run (``target_trim_slope``). ``iip3_over_code0`` at tt reads 9.83 dB (``ds``).

Model against the transistors, sixth revision
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ``model`` bench (``signoff sim`` of the sign-off configuration at every corner's
code).

==============  ====  ===========  =================  ==========  ================  ======================
Corner          Code  Model (dBm)  Transistors (dBm)  Error (dB)  Gain, model (dB)  Gain, transistors (dB)
==============  ====  ===========  =================  ==========  ================  ======================
tt              11    +5.19        +5.93              0.74        16.19             15.16
ss_cold         11    +2.95        +3.61              0.67        18.23             16.99
ss_hot          11    +4.14        +4.78              0.64        17.32             16.19
ff_cold         12    +2.25        +3.22              0.97        15.25             14.29
ff_hot          12    +4.54        +4.17              0.37        14.45             13.52
ff_rchigh_cold  12    +2.07        +2.38              0.31        19.17             17.99
ff_rchigh_hot   12    +1.54        +2.01              0.47        18.09             16.92
==============  ====  ===========  =================  ==========  ================  ======================

The IIP3 error stays within 0.97 dB, inside the row's 1.5 dB, but the model now reads
the gain 0.9 to 1.2 dB high, where the fourth revision's read within 0.16 dB: its
follower is a memoryless law from DC sweeps, and the drawn buffer's sink is driven
through a lagging RC that the law does not hold (``target_model_follower``).

Datasheet findings, sixth revision
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 37

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - D1
     - The 2 us wake-up advice needs a long enough en-low; Estimates quoted an earlier
       revision's ``review-rc``.
     - minor
     - The datasheet states the condition and quotes the sixth revision's figures.
     - Documents only; no bench was run for the fix. CI of 1be0e93 (README).
